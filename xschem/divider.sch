v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FLL divider by 8 or 12} -400 -520 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ratio12}
C {opin.sym} -400 -160 0 0 {name=p7 lab=out}
T {tap receivers and tap buffer} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=Mrxpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mrxpn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 230 0 1 {name=l4 lab=vss}
N 80 100 60 100 {lab=inp}
N 60 100 60 150 {lab=inp}
N 60 150 60 200 {lab=inp}
N 60 200 80 200 {lab=inp}
N 60 150 20 150 {lab=inp}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=inp}
N 120 130 120 150 {lab=rp}
N 120 150 120 170 {lab=rp}
T {standard tap receiver, the ring load} 40 10 0 0 0.2 0.2 {}
N 120 150 300 150 {lab=rp}
N 300 150 300 160 {lab=rp}
N 300 150 460 150 {lab=rp}
C {lab_pin.sym} 300 150 0 1 {name=l6 lab=rp}
C {capa.sym} 300 190 0 0 {name=Cw_rp m=1 value=2f}
C {lab_pin.sym} 300 220 0 0 {name=l7 lab=vss}
T {wire estimate} 320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=Mrxnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 120 400 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=Mrxnn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 500 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 120 530 0 1 {name=l11 lab=vss}
N 80 400 60 400 {lab=inn}
N 60 400 60 450 {lab=inn}
N 60 450 60 500 {lab=inn}
N 60 500 80 500 {lab=inn}
N 60 450 20 450 {lab=inn}
C {lab_pin.sym} 20 450 0 0 {name=l12 lab=inn}
N 120 430 120 450 {lab=rn}
N 120 450 120 470 {lab=rn}
T {standard tap receiver, the ring load} 40 310 0 0 0.2 0.2 {}
N 120 450 300 450 {lab=rn}
N 300 450 300 460 {lab=rn}
N 300 450 460 450 {lab=rn}
C {lab_pin.sym} 300 450 0 1 {name=l13 lab=rn}
C {capa.sym} 300 490 0 0 {name=Cw_rn m=1 value=2f}
C {lab_pin.sym} 300 520 0 0 {name=l14 lab=vss}
T {wire estimate} 320 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=Mgp1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=vdd}
T {clock gate pull-up, one receiver load} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=Mgp2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l19 lab=en}
T {enable pull-up of the clock gate} 770 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mgn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=vss}
T {series pull-down of the clock gate} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=Mgn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l21 lab=en}
C {lab_pin.sym} 520 300 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=vss}
T {series pull-down of the clock gate} 570 290 0 0 0.2 0.2 {}
N 480 100 460 100 {lab=rp}
N 460 100 460 150 {lab=rp}
N 460 150 460 200 {lab=rp}
N 460 200 480 200 {lab=rp}
N 520 130 520 150 {lab=ckb}
N 520 150 520 170 {lab=ckb}
N 520 150 720 150 {lab=ckb}
N 720 130 720 150 {lab=ckb}
N 520 230 520 270 {lab=gn1}
N 720 150 820 150 {lab=ckb}
N 820 150 820 160 {lab=ckb}
N 820 150 960 150 {lab=ckb}
C {lab_pin.sym} 820 150 0 1 {name=l24 lab=ckb}
C {capa.sym} 820 190 0 0 {name=Cw_ckb m=1 value=2f}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=vss}
T {wire estimate} 840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=Mckbp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1020 100 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mckbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1020 230 0 1 {name=l29 lab=vss}
N 980 100 960 100 {lab=ckb}
N 960 100 960 150 {lab=ckb}
N 960 150 960 200 {lab=ckb}
N 960 200 980 200 {lab=ckb}
N 1020 130 1020 150 {lab=ck}
N 1020 150 1020 170 {lab=ck}
T {clock driver for the four clock gates of the first stage} 940 20 0 0 0.2 0.2 {}
N 1020 150 1120 150 {lab=ck}
N 1120 150 1120 160 {lab=ck}
N 1120 150 1180 150 {lab=ck}
C {lab_pin.sym} 1180 150 0 1 {name=l30 lab=ck}
C {capa.sym} 1120 190 0 0 {name=Cw_ck m=1 value=4f}
C {lab_pin.sym} 1120 220 0 0 {name=l31 lab=vss}
T {wire estimate} 1140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=Mdp1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=Mdp2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 720 400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l36 lab=en}
T {dummy gate so both receivers see one load} 770 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=Mdn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 500 0 1 {name=l37 lab=vss}
T {dummy gate so both receivers see one load} 570 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=Mdn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=en}
C {lab_pin.sym} 520 600 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 630 0 1 {name=l40 lab=vss}
T {dummy gate so both receivers see one load} 570 590 0 0 0.2 0.2 {}
N 480 400 460 400 {lab=rn}
N 460 400 460 450 {lab=rn}
N 460 450 460 500 {lab=rn}
N 460 500 480 500 {lab=rn}
N 520 430 520 450 {lab=ckd}
N 520 450 520 470 {lab=ckd}
N 520 450 720 450 {lab=ckd}
N 720 430 720 450 {lab=ckd}
N 520 530 520 570 {lab=dn1}
N 720 450 820 450 {lab=ckd}
N 820 450 820 460 {lab=ckd}
C {lab_pin.sym} 820 450 0 1 {name=l41 lab=ckd}
C {capa.sym} 820 490 0 0 {name=Cw_ckd m=1 value=1f}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=vss}
T {wire estimate} 840 500 0 0 0.2 0.2 {}
T {first divide by 2} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=M1p1 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 900 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 80 900 0 0 {name=l45 lab=nb1}
T {series pull-up of the input latch, twice n1 for the 1 GHz edge} 30 890 0 1 0.2 0.2 {}
N 120 930 120 970 {lab=a1}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=M1p2 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1000 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 80 1000 0 0 {name=l47 lab=ck}
T {series pair with p1} 30 990 0 1 0.2 0.2 {}
N 120 1030 120 1050 {lab=x1}
N 120 1050 120 1070 {lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=M1n1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1100 0 0 {name=l48 lab=nb1}
C {lab_pin.sym} 120 1100 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 120 1130 0 1 {name=l50 lab=vss}
T {input latch pull-down, half the series pull-up} 30 1090 0 1 0.2 0.2 {}
N 120 1050 400 1050 {lab=x1}
N 400 1050 400 1060 {lab=x1}
N 400 1050 540 1050 {lab=x1}
N 540 1050 540 1100 {lab=x1}
N 540 1100 580 1100 {lab=x1}
C {capa.sym} 400 1090 0 0 {name=Cw_x1 m=1 value=1.5f}
C {lab_pin.sym} 400 1120 0 0 {name=l51 lab=vss}
T {wire estimate} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M1p3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 620 1000 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l54 lab=ck}
T {precharge sized to restore y within a quarter period} 560 930 0 0 0.2 0.2 {}
N 620 1030 620 1050 {lab=y1}
N 620 1050 620 1070 {lab=y1}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M1n2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1100 0 1 {name=l55 lab=vss}
T {series discharge of y in the high phase at 1 GHz} 660 1090 0 0 0.2 0.2 {}
N 620 1130 620 1170 {lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M1n3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l56 lab=ck}
C {lab_pin.sym} 620 1200 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 620 1230 0 1 {name=l58 lab=vss}
T {series pair with n2} 660 1190 0 0 0.2 0.2 {}
N 620 1050 900 1050 {lab=y1}
N 900 1040 900 1050 {lab=y1}
N 900 1050 1060 1050 {lab=y1}
C {capa.sym} 900 1010 2 0 {name=Cw_y1 m=1 value=1.5f}
C {lab_pin.sym} 900 980 0 0 {name=l59 lab=vss}
T {wire estimate} 920 990 0 0 0.2 0.2 {}
N 1080 1000 1060 1000 {lab=y1}
N 1060 1000 1060 1050 {lab=y1}
N 1060 1050 1060 1100 {lab=y1}
N 1060 1100 1080 1100 {lab=y1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=M1p4 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1120 1000 0 1 {name=l61 lab=vdd}
T {output pull-up drives the feedback and the static inverter} 1060 910 0 0 0.2 0.2 {}
N 1120 1030 1120 1050 {lab=nb1}
N 1120 1050 1120 1070 {lab=nb1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=M1n4 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1100 0 1 {name=l62 lab=vss}
T {series output pull-down matched to p4} 1160 1090 0 0 0.2 0.2 {}
N 1120 1130 1120 1170 {lab=e1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=M1n5 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=l63 lab=ck}
C {lab_pin.sym} 1120 1200 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1120 1230 0 1 {name=l65 lab=vss}
T {series pair with n4} 1160 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=M1pr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1320 1000 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l68 lab=en}
T {minimum reset, holds nb high while the clock is stopped} 1260 940 0 0 0.2 0.2 {}
N 1320 1030 1320 1050 {lab=nb1}
N 1120 1050 1320 1050 {lab=nb1}
N 1320 1050 1450 1050 {lab=nb1}
N 1450 1050 1450 1060 {lab=nb1}
N 1450 1050 1660 1050 {lab=nb1}
C {lab_pin.sym} 1450 1050 0 1 {name=l69 lab=nb1}
C {capa.sym} 1450 1090 0 0 {name=Cw_nb1 m=1 value=2f}
C {lab_pin.sym} 1450 1120 0 0 {name=l70 lab=vss}
T {wire estimate} 1470 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1000 0 0 {name=Mq1p L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1720 1000 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=Mq1n L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1100 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1720 1130 0 1 {name=l74 lab=vss}
N 1680 1000 1660 1000 {lab=nb1}
N 1660 1000 1660 1050 {lab=nb1}
N 1660 1050 1660 1100 {lab=nb1}
N 1660 1100 1680 1100 {lab=nb1}
N 1720 1030 1720 1050 {lab=c2}
N 1720 1050 1720 1070 {lab=c2}
T {static output, clocks the second stage} 1640 910 0 0 0.2 0.2 {}
N 1720 1050 1800 1050 {lab=c2}
N 1800 1050 1800 1060 {lab=c2}
N 1800 1050 1860 1050 {lab=c2}
C {lab_pin.sym} 1860 1050 0 1 {name=l75 lab=c2}
C {capa.sym} 1800 1090 0 0 {name=Cw_c2 m=1 value=3f}
C {lab_pin.sym} 1800 1120 0 0 {name=l76 lab=vss}
T {wire estimate} 1820 1100 0 0 0.2 0.2 {}
T {second divide by 2} 0 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=M2p1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1470 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 120 1500 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 80 1500 0 0 {name=l79 lab=nb2}
T {series pull-up, half speed needed after the first stage} 30 1490 0 1 0.2 0.2 {}
N 120 1530 120 1570 {lab=a2}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=M2p2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1600 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 80 1600 0 0 {name=l81 lab=c2}
T {series pair with p1} 30 1590 0 1 0.2 0.2 {}
N 120 1630 120 1650 {lab=x2}
N 120 1650 120 1670 {lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 100 1700 0 0 {name=M2n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1700 0 0 {name=l82 lab=nb2}
C {lab_pin.sym} 120 1700 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 120 1730 0 1 {name=l84 lab=vss}
T {minimum width input pull-down} 30 1690 0 1 0.2 0.2 {}
N 120 1650 400 1650 {lab=x2}
N 400 1650 400 1660 {lab=x2}
N 400 1650 540 1650 {lab=x2}
N 540 1650 540 1700 {lab=x2}
N 540 1700 580 1700 {lab=x2}
C {capa.sym} 400 1690 0 0 {name=Cw_x2 m=1 value=1.5f}
C {lab_pin.sym} 400 1720 0 0 {name=l85 lab=vss}
T {wire estimate} 420 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=M2p3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 620 1600 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l88 lab=c2}
T {precharge, small because this stage runs at half rate} 560 1530 0 0 0.2 0.2 {}
N 620 1630 620 1650 {lab=y2}
N 620 1650 620 1670 {lab=y2}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=M2n2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1700 0 1 {name=l89 lab=vss}
T {series discharge, small because this stage runs at half rate} 660 1690 0 0 0.2 0.2 {}
N 620 1730 620 1770 {lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M2n3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l90 lab=c2}
C {lab_pin.sym} 620 1800 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 1830 0 1 {name=l92 lab=vss}
T {series pair with n2} 660 1790 0 0 0.2 0.2 {}
N 620 1650 900 1650 {lab=y2}
N 900 1640 900 1650 {lab=y2}
N 900 1650 1060 1650 {lab=y2}
C {capa.sym} 900 1610 2 0 {name=Cw_y2 m=1 value=1.5f}
C {lab_pin.sym} 900 1580 0 0 {name=l93 lab=vss}
T {wire estimate} 920 1590 0 0 0.2 0.2 {}
N 1080 1600 1060 1600 {lab=y2}
N 1060 1600 1060 1650 {lab=y2}
N 1060 1650 1060 1700 {lab=y2}
N 1060 1700 1080 1700 {lab=y2}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=M2p4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1120 1600 0 1 {name=l95 lab=vdd}
T {output pull-up for the feedback and the static inverter} 1060 1510 0 0 0.2 0.2 {}
N 1120 1630 1120 1650 {lab=nb2}
N 1120 1650 1120 1670 {lab=nb2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=M2n4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1700 0 1 {name=l96 lab=vss}
T {series output pull-down} 1160 1690 0 0 0.2 0.2 {}
N 1120 1730 1120 1770 {lab=e2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1800 0 0 {name=M2n5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1800 0 0 {name=l97 lab=c2}
C {lab_pin.sym} 1120 1800 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1120 1830 0 1 {name=l99 lab=vss}
T {series pair with n4} 1160 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=M2pr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1320 1600 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l102 lab=en}
T {minimum reset, holds nb high while the clock is stopped} 1260 1540 0 0 0.2 0.2 {}
N 1320 1630 1320 1650 {lab=nb2}
N 1120 1650 1320 1650 {lab=nb2}
N 1320 1650 1450 1650 {lab=nb2}
N 1450 1650 1450 1660 {lab=nb2}
N 1450 1650 1660 1650 {lab=nb2}
C {lab_pin.sym} 1450 1650 0 1 {name=l103 lab=nb2}
C {capa.sym} 1450 1690 0 0 {name=Cw_nb2 m=1 value=2f}
C {lab_pin.sym} 1450 1720 0 0 {name=l104 lab=vss}
T {wire estimate} 1470 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=Mq2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1720 1600 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1700 0 0 {name=Mq2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1700 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1720 1730 0 1 {name=l108 lab=vss}
N 1680 1600 1660 1600 {lab=nb2}
N 1660 1600 1660 1650 {lab=nb2}
N 1660 1650 1660 1700 {lab=nb2}
N 1660 1700 1680 1700 {lab=nb2}
N 1720 1630 1720 1650 {lab=c3}
N 1720 1650 1720 1670 {lab=c3}
T {static output, sharp edge for the last stage} 1640 1510 0 0 0.2 0.2 {}
N 1720 1650 1800 1650 {lab=c3}
N 1800 1650 1800 1660 {lab=c3}
N 1800 1650 1860 1650 {lab=c3}
C {lab_pin.sym} 1860 1650 0 1 {name=l109 lab=c3}
C {capa.sym} 1800 1690 0 0 {name=Cw_c3 m=1 value=4f}
C {lab_pin.sym} 1800 1720 0 0 {name=l110 lab=vss}
T {wire estimate} 1820 1700 0 0 0.2 0.2 {}
T {divide by 2 or 3} 0 1920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=Mfpa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 220 2100 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 180 2100 0 0 {name=l113 lab=qa}
T {series pull-up of the select gate} 140 2030 0 0 0.2 0.2 {}
N 220 2130 220 2150 {lab=fa}
N 120 2150 220 2150 {lab=fa}
N 220 2150 320 2150 {lab=fa}
N 120 2150 120 2170 {lab=fa}
N 320 2150 320 2170 {lab=fa}
C {sky130_fd_pr/pfet_01v8.sym} 100 2200 0 0 {name=Mfpb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2200 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 120 2200 0 1 {name=l115 lab=vdd}
T {parallel pull-up, qb branch} 30 2190 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=Mfpr L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l116 lab=ratio12}
C {lab_pin.sym} 320 2200 0 1 {name=l117 lab=vdd}
T {parallel pull-up, ratio branch} 370 2190 0 0 0.2 0.2 {}
N 120 2230 120 2250 {lab=da}
N 320 2230 320 2250 {lab=da}
N 120 2250 320 2250 {lab=da}
N 120 2250 120 2270 {lab=da}
N 320 2250 320 2270 {lab=da}
C {sky130_fd_pr/nfet_01v8.sym} 100 2300 0 0 {name=Mfna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2300 0 0 {name=l118 lab=qa}
C {lab_pin.sym} 120 2300 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 120 2330 0 1 {name=l120 lab=vss}
T {minimum pull-down, qa branch} 30 2290 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2300 0 0 {name=Mfnb L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2300 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 320 2300 0 1 {name=l122 lab=vss}
T {series pull-down, qb branch} 370 2290 0 0 0.2 0.2 {}
N 320 2330 320 2370 {lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=Mfnr L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2400 0 0 {name=l123 lab=ratio12}
C {lab_pin.sym} 320 2400 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 320 2430 0 1 {name=l125 lab=vss}
T {series pull-down, ratio branch} 370 2390 0 0 0.2 0.2 {}
N 320 2250 580 2250 {lab=da}
N 580 2250 580 2260 {lab=da}
N 580 2250 660 2250 {lab=da}
C {lab_pin.sym} 660 2250 0 1 {name=l126 lab=da}
C {capa.sym} 580 2290 0 0 {name=Cw_da m=1 value=2f}
C {lab_pin.sym} 580 2320 0 0 {name=l127 lab=vss}
T {wire estimate} 600 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2100 0 0 {name=Map1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1120 2100 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1080 2100 0 0 {name=l130 lab=da}
T {series pull-up, half speed needed after the first stage} 1030 2090 0 1 0.2 0.2 {}
N 1120 2130 1120 2170 {lab=aa}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2200 0 0 {name=Map2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2200 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1080 2200 0 0 {name=l132 lab=c3}
T {series pair with p1} 1030 2190 0 1 0.2 0.2 {}
N 1120 2230 1120 2250 {lab=xa}
N 1120 2250 1120 2270 {lab=xa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2300 0 0 {name=Man1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2300 0 0 {name=l133 lab=da}
C {lab_pin.sym} 1120 2300 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1120 2330 0 1 {name=l135 lab=vss}
T {minimum width input pull-down} 1030 2290 0 1 0.2 0.2 {}
N 1120 2250 1400 2250 {lab=xa}
N 1400 2250 1400 2260 {lab=xa}
N 1400 2250 1540 2250 {lab=xa}
N 1540 2250 1540 2300 {lab=xa}
N 1540 2300 1580 2300 {lab=xa}
C {capa.sym} 1400 2290 0 0 {name=Cw_xa m=1 value=1.5f}
C {lab_pin.sym} 1400 2320 0 0 {name=l136 lab=vss}
T {wire estimate} 1420 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=Map3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1620 2200 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1580 2200 0 0 {name=l139 lab=c3}
T {precharge, small because this stage runs at half rate} 1560 2130 0 0 0.2 0.2 {}
N 1620 2230 1620 2250 {lab=ya}
N 1620 2250 1620 2270 {lab=ya}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2300 0 0 {name=Man2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2300 0 1 {name=l140 lab=vss}
T {series discharge, small because this stage runs at half rate} 1660 2290 0 0 0.2 0.2 {}
N 1620 2330 1620 2370 {lab=ba}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=Man3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l141 lab=c3}
C {lab_pin.sym} 1620 2400 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1620 2430 0 1 {name=l143 lab=vss}
T {series pair with n2} 1660 2390 0 0 0.2 0.2 {}
N 1620 2250 1900 2250 {lab=ya}
N 1900 2240 1900 2250 {lab=ya}
N 1900 2250 2060 2250 {lab=ya}
C {capa.sym} 1900 2210 2 0 {name=Cw_ya m=1 value=1.5f}
C {lab_pin.sym} 1900 2180 0 0 {name=l144 lab=vss}
T {wire estimate} 1920 2190 0 0 0.2 0.2 {}
N 2080 2200 2060 2200 {lab=ya}
N 2060 2200 2060 2250 {lab=ya}
N 2060 2250 2060 2300 {lab=ya}
N 2060 2300 2080 2300 {lab=ya}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2200 0 0 {name=Map4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2120 2200 0 1 {name=l146 lab=vdd}
T {output pull-up for the feedback and the static inverter} 2060 2110 0 0 0.2 0.2 {}
N 2120 2230 2120 2250 {lab=nba}
N 2120 2250 2120 2270 {lab=nba}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2300 0 0 {name=Man4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2300 0 1 {name=l147 lab=vss}
T {series output pull-down} 2160 2290 0 0 0.2 0.2 {}
N 2120 2330 2120 2370 {lab=ea}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2400 0 0 {name=Man5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 2400 0 0 {name=l148 lab=c3}
C {lab_pin.sym} 2120 2400 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2120 2430 0 1 {name=l150 lab=vss}
T {series pair with n4} 2160 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2200 0 0 {name=Mapr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2320 2200 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 2280 2200 0 0 {name=l153 lab=en}
T {minimum reset, holds nb high while the clock is stopped} 2260 2140 0 0 0.2 0.2 {}
N 2320 2230 2320 2250 {lab=nba}
N 2120 2250 2320 2250 {lab=nba}
N 2320 2250 2450 2250 {lab=nba}
N 2450 2250 2450 2260 {lab=nba}
N 2450 2250 2660 2250 {lab=nba}
C {lab_pin.sym} 2450 2250 0 1 {name=l154 lab=nba}
C {capa.sym} 2450 2290 0 0 {name=Cw_nba m=1 value=2f}
C {lab_pin.sym} 2450 2320 0 0 {name=l155 lab=vss}
T {wire estimate} 2470 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2200 0 0 {name=Mqap L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2170 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 2720 2200 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2300 0 0 {name=Mqan L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2300 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2720 2330 0 1 {name=l159 lab=vss}
N 2680 2200 2660 2200 {lab=nba}
N 2660 2200 2660 2250 {lab=nba}
N 2660 2250 2660 2300 {lab=nba}
N 2660 2300 2680 2300 {lab=nba}
N 2720 2230 2720 2250 {lab=qa}
N 2720 2250 2720 2270 {lab=qa}
T {static copy of the first state bit} 2640 2110 0 0 0.2 0.2 {}
N 2720 2250 2800 2250 {lab=qa}
N 2800 2250 2800 2260 {lab=qa}
N 2800 2250 2960 2250 {lab=qa}
C {lab_pin.sym} 2800 2250 0 1 {name=l160 lab=qa}
C {capa.sym} 2800 2290 0 0 {name=Cw_qa m=1 value=3f}
C {lab_pin.sym} 2800 2320 0 0 {name=l161 lab=vss}
T {wire estimate} 2820 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2200 0 0 {name=Mhap L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2170 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 3020 2200 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2300 0 0 {name=Mhan L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2300 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 3020 2330 0 1 {name=l165 lab=vss}
N 2980 2200 2960 2200 {lab=qa}
N 2960 2200 2960 2250 {lab=qa}
N 2960 2250 2960 2300 {lab=qa}
N 2960 2300 2980 2300 {lab=qa}
N 3020 2230 3020 2250 {lab=qah}
N 3020 2250 3020 2270 {lab=qah}
T {hold delay, minimum size} 2940 2110 0 0 0.2 0.2 {}
N 3020 2250 3100 2250 {lab=qah}
N 3100 2250 3100 2260 {lab=qah}
N 3100 2250 3360 2250 {lab=qah}
C {capa.sym} 3100 2290 0 0 {name=Cw_qah m=1 value=1f}
C {lab_pin.sym} 3100 2320 0 0 {name=l166 lab=vss}
T {wire estimate} 3120 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 2200 0 0 {name=Mhbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 2170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 3420 2200 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2300 0 0 {name=Mhbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 2300 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3420 2330 0 1 {name=l170 lab=vss}
N 3380 2200 3360 2200 {lab=qah}
N 3360 2200 3360 2250 {lab=qah}
N 3360 2250 3360 2300 {lab=qah}
N 3360 2300 3380 2300 {lab=qah}
N 3420 2230 3420 2250 {lab=qad}
N 3420 2250 3420 2270 {lab=qad}
T {hold delay, minimum size} 3340 2110 0 0 0.2 0.2 {}
N 3420 2250 3500 2250 {lab=qad}
N 3500 2250 3500 2260 {lab=qad}
N 3500 2250 3560 2250 {lab=qad}
C {lab_pin.sym} 3560 2250 0 1 {name=l171 lab=qad}
C {capa.sym} 3500 2290 0 0 {name=Cw_qad m=1 value=1f}
C {lab_pin.sym} 3500 2320 0 0 {name=l172 lab=vss}
T {wire estimate} 3520 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2700 0 0 {name=Mbp1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2670 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 120 2700 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 80 2700 0 0 {name=l175 lab=qad}
T {series pull-up, half speed needed after the first stage} 30 2690 0 1 0.2 0.2 {}
N 120 2730 120 2770 {lab=ab}
C {sky130_fd_pr/pfet_01v8.sym} 100 2800 0 0 {name=Mbp2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2800 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 80 2800 0 0 {name=l177 lab=c3}
T {series pair with p1} 30 2790 0 1 0.2 0.2 {}
N 120 2830 120 2850 {lab=xb}
N 120 2850 120 2870 {lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 100 2900 0 0 {name=Mbn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 2900 0 0 {name=l178 lab=qad}
C {lab_pin.sym} 120 2900 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 120 2930 0 1 {name=l180 lab=vss}
T {minimum width input pull-down} 30 2890 0 1 0.2 0.2 {}
N 120 2850 400 2850 {lab=xb}
N 400 2850 400 2860 {lab=xb}
N 400 2850 540 2850 {lab=xb}
N 540 2850 540 2900 {lab=xb}
N 540 2900 580 2900 {lab=xb}
C {capa.sym} 400 2890 0 0 {name=Cw_xb m=1 value=1.5f}
C {lab_pin.sym} 400 2920 0 0 {name=l181 lab=vss}
T {wire estimate} 420 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2800 0 0 {name=Mbp3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 620 2800 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 580 2800 0 0 {name=l184 lab=c3}
T {precharge, small because this stage runs at half rate} 560 2730 0 0 0.2 0.2 {}
N 620 2830 620 2850 {lab=yb}
N 620 2850 620 2870 {lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 600 2900 0 0 {name=Mbn2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2900 0 1 {name=l185 lab=vss}
T {series discharge, small because this stage runs at half rate} 660 2890 0 0 0.2 0.2 {}
N 620 2930 620 2970 {lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=Mbn3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3000 0 0 {name=l186 lab=c3}
C {lab_pin.sym} 620 3000 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 620 3030 0 1 {name=l188 lab=vss}
T {series pair with n2} 660 2990 0 0 0.2 0.2 {}
N 620 2850 900 2850 {lab=yb}
N 900 2840 900 2850 {lab=yb}
N 900 2850 1060 2850 {lab=yb}
C {capa.sym} 900 2810 2 0 {name=Cw_yb m=1 value=1.5f}
C {lab_pin.sym} 900 2780 0 0 {name=l189 lab=vss}
T {wire estimate} 920 2790 0 0 0.2 0.2 {}
N 1080 2800 1060 2800 {lab=yb}
N 1060 2800 1060 2850 {lab=yb}
N 1060 2850 1060 2900 {lab=yb}
N 1060 2900 1080 2900 {lab=yb}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2800 0 0 {name=Mbp4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2770 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1120 2800 0 1 {name=l191 lab=vdd}
T {output pull-up for the feedback and the static inverter} 1060 2710 0 0 0.2 0.2 {}
N 1120 2830 1120 2850 {lab=nbb}
N 1120 2850 1120 2870 {lab=nbb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2900 0 0 {name=Mbn4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2900 0 1 {name=l192 lab=vss}
T {series output pull-down} 1160 2890 0 0 0.2 0.2 {}
N 1120 2930 1120 2970 {lab=eb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3000 0 0 {name=Mbn5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 3000 0 0 {name=l193 lab=c3}
C {lab_pin.sym} 1120 3000 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1120 3030 0 1 {name=l195 lab=vss}
T {series pair with n4} 1160 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2800 0 0 {name=Mbpr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 1320 2800 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1280 2800 0 0 {name=l198 lab=en}
T {minimum reset, holds nb high while the clock is stopped} 1260 2740 0 0 0.2 0.2 {}
N 1320 2830 1320 2850 {lab=nbb}
N 1120 2850 1320 2850 {lab=nbb}
N 1320 2850 1450 2850 {lab=nbb}
N 1450 2850 1450 2860 {lab=nbb}
N 1450 2850 1660 2850 {lab=nbb}
C {lab_pin.sym} 1450 2850 0 1 {name=l199 lab=nbb}
C {capa.sym} 1450 2890 0 0 {name=Cw_nbb m=1 value=2f}
C {lab_pin.sym} 1450 2920 0 0 {name=l200 lab=vss}
T {wire estimate} 1470 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2800 0 0 {name=Mqbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1720 2800 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2900 0 0 {name=Mqbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2900 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1720 2930 0 1 {name=l204 lab=vss}
N 1680 2800 1660 2800 {lab=nbb}
N 1660 2800 1660 2850 {lab=nbb}
N 1660 2850 1660 2900 {lab=nbb}
N 1660 2900 1680 2900 {lab=nbb}
N 1720 2830 1720 2850 {lab=qb}
N 1720 2850 1720 2870 {lab=qb}
T {static copy of the second state bit} 1640 2710 0 0 0.2 0.2 {}
N 1720 2850 1800 2850 {lab=qb}
N 1800 2850 1800 2860 {lab=qb}
N 1800 2850 1960 2850 {lab=qb}
C {lab_pin.sym} 1800 2850 0 1 {name=l205 lab=qb}
C {capa.sym} 1800 2890 0 0 {name=Cw_qb m=1 value=3f}
C {lab_pin.sym} 1800 2920 0 0 {name=l206 lab=vss}
T {wire estimate} 1820 2900 0 0 0.2 0.2 {}
T {output driver} 1940 2560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2800 0 0 {name=Mo1p L=0.15 W=1.28 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2020 2800 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2900 0 0 {name=Mo1n L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2900 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2020 2930 0 1 {name=l210 lab=vss}
N 1980 2800 1960 2800 {lab=qb}
N 1960 2800 1960 2850 {lab=qb}
N 1960 2850 1960 2900 {lab=qb}
N 1960 2900 1980 2900 {lab=qb}
N 2020 2830 2020 2850 {lab=ob}
N 2020 2850 2020 2870 {lab=ob}
T {first buffer stage, fanout about three} 1940 2650 0 0 0.2 0.2 {}
N 2020 2850 2100 2850 {lab=ob}
N 2100 2850 2100 2860 {lab=ob}
N 2100 2850 2360 2850 {lab=ob}
C {capa.sym} 2100 2890 0 0 {name=Cw_ob m=1 value=2f}
C {lab_pin.sym} 2100 2920 0 0 {name=l211 lab=vss}
T {wire estimate} 2120 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2800 0 0 {name=Mo2p L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 2420 2800 0 1 {name=l213 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2900 0 0 {name=Mo2n L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2900 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2420 2930 0 1 {name=l215 lab=vss}
N 2380 2800 2360 2800 {lab=ob}
N 2360 2800 2360 2850 {lab=ob}
N 2360 2850 2360 2900 {lab=ob}
N 2360 2900 2380 2900 {lab=ob}
N 2420 2830 2420 2850 {lab=out}
N 2420 2850 2420 2870 {lab=out}
T {drives the pfd and the logic counter} 2340 2710 0 0 0.2 0.2 {}
N 2420 2850 2500 2850 {lab=out}
N 2500 2850 2500 2860 {lab=out}
N 2500 2850 2560 2850 {lab=out}
C {lab_pin.sym} 2560 2850 0 1 {name=l216 lab=out}
C {capa.sym} 2500 2890 0 0 {name=Cw_out m=1 value=5f}
C {lab_pin.sym} 2500 2920 0 0 {name=l217 lab=vss}
T {route to the pfd and the logic} 2520 2900 0 0 0.2 0.2 {}
