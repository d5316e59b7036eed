v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FLL divider by 8 or 12} -400 -520 0 0 0.6 0.6 {}
T {Drawn by xschem/draw/divider.py; edit the script, not this file} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ratio12}
C {opin.sym} -400 -160 0 0 {name=p7 lab=out}
T {tap receivers and tap buffer} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mrxpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l1 lab=rp}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l4 lab=vdd}
T {standard tap receiver, the ring load} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=Mrxpn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l5 lab=rp}
C {lab_pin.sym} 400 260 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 440 290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l8 lab=vss}
T {standard tap receiver, the ring load} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=Mrxnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l9 lab=rn}
C {lab_pin.sym} 820 260 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 860 230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l12 lab=vdd}
T {standard tap receiver, the ring load} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=Mrxnn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l13 lab=rn}
C {lab_pin.sym} 1240 260 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1280 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 260 0 1 {name=l16 lab=vss}
T {standard tap receiver, the ring load} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=Mgp1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l17 lab=ckb}
C {lab_pin.sym} 1660 260 0 0 {name=l18 lab=rp}
C {lab_pin.sym} 1700 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 260 0 1 {name=l20 lab=vdd}
T {clock gate pull-up, one receiver load} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mgp2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=ckb}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 490 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=vdd}
T {enable pull-up of the clock gate} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=Mgn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l25 lab=ckb}
C {lab_pin.sym} 400 520 0 0 {name=l26 lab=rp}
C {lab_pin.sym} 440 550 0 1 {name=l27 lab=gn1}
C {lab_pin.sym} 440 520 0 1 {name=l28 lab=vss}
T {series pull-down of the clock gate} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=Mgn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l29 lab=gn1}
C {lab_pin.sym} 820 520 0 0 {name=l30 lab=en}
C {lab_pin.sym} 860 550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 860 520 0 1 {name=l32 lab=vss}
T {series pull-down of the clock gate} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=Mdp1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l33 lab=ckd}
C {lab_pin.sym} 1240 520 0 0 {name=l34 lab=rn}
C {lab_pin.sym} 1280 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1280 520 0 1 {name=l36 lab=vdd}
T {dummy gate so both receivers see one load} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=Mdp2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l37 lab=ckd}
C {lab_pin.sym} 1660 520 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1700 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 520 0 1 {name=l40 lab=vdd}
T {dummy gate so both receivers see one load} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mdn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=ckd}
C {lab_pin.sym} -20 780 0 0 {name=l42 lab=rn}
C {lab_pin.sym} 20 810 0 1 {name=l43 lab=dn1}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=vss}
T {dummy gate so both receivers see one load} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=Mdn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l45 lab=dn1}
C {lab_pin.sym} 400 780 0 0 {name=l46 lab=en}
C {lab_pin.sym} 440 810 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 440 780 0 1 {name=l48 lab=vss}
T {dummy gate so both receivers see one load} 480 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=Mckbp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l49 lab=ck}
C {lab_pin.sym} 820 780 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 860 750 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 860 780 0 1 {name=l52 lab=vdd}
T {clock driver for the four clock gates of the first stage} 900 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=Mckbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l53 lab=ck}
C {lab_pin.sym} 1240 780 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1280 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l56 lab=vss}
T {clock driver for the four clock gates of the first stage} 1320 820 0 0 0.2 0.2 {}
C {capa.sym} 1680 780 0 0 {name=Cw_rp m=1 value=2f}
C {lab_pin.sym} 1680 750 0 0 {name=l57 lab=rp}
C {lab_pin.sym} 1680 810 0 0 {name=l58 lab=vss}
T {wire estimate} 1720 820 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=Cw_rn m=1 value=2f}
C {lab_pin.sym} 0 1010 0 0 {name=l59 lab=rn}
C {lab_pin.sym} 0 1070 0 0 {name=l60 lab=vss}
T {wire estimate} 40 1080 0 0 0.2 0.2 {}
C {capa.sym} 420 1040 0 0 {name=Cw_ckb m=1 value=2f}
C {lab_pin.sym} 420 1010 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 420 1070 0 0 {name=l62 lab=vss}
T {wire estimate} 460 1080 0 0 0.2 0.2 {}
C {capa.sym} 840 1040 0 0 {name=Cw_ckd m=1 value=1f}
C {lab_pin.sym} 840 1010 0 0 {name=l63 lab=ckd}
C {lab_pin.sym} 840 1070 0 0 {name=l64 lab=vss}
T {wire estimate} 880 1080 0 0 0.2 0.2 {}
C {capa.sym} 1260 1040 0 0 {name=Cw_ck m=1 value=4f}
C {lab_pin.sym} 1260 1010 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 1260 1070 0 0 {name=l66 lab=vss}
T {wire estimate} 1300 1080 0 0 0.2 0.2 {}
T {first divide by 2} 0 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M1p1 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l67 lab=a1}
C {lab_pin.sym} -20 1560 0 0 {name=l68 lab=nb1}
C {lab_pin.sym} 20 1530 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l70 lab=vdd}
T {series pull-up of the input latch, twice n1 for the 1 GHz edge} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=M1p2 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l71 lab=x1}
C {lab_pin.sym} 400 1560 0 0 {name=l72 lab=ck}
C {lab_pin.sym} 440 1530 0 1 {name=l73 lab=a1}
C {lab_pin.sym} 440 1560 0 1 {name=l74 lab=vdd}
T {series pair with p1} 480 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=M1n1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l75 lab=x1}
C {lab_pin.sym} 820 1560 0 0 {name=l76 lab=nb1}
C {lab_pin.sym} 860 1590 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 860 1560 0 1 {name=l78 lab=vss}
T {input latch pull-down, half the series pull-up} 900 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=M1p3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l79 lab=y1}
C {lab_pin.sym} 1240 1560 0 0 {name=l80 lab=ck}
C {lab_pin.sym} 1280 1530 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1280 1560 0 1 {name=l82 lab=vdd}
T {precharge sized to restore y within a quarter period} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=M1n2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l83 lab=y1}
C {lab_pin.sym} 1660 1560 0 0 {name=l84 lab=x1}
C {lab_pin.sym} 1700 1590 0 1 {name=l85 lab=b1}
C {lab_pin.sym} 1700 1560 0 1 {name=l86 lab=vss}
T {series discharge of y in the high phase at 1 GHz} 1740 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M1n3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l87 lab=b1}
C {lab_pin.sym} -20 1820 0 0 {name=l88 lab=ck}
C {lab_pin.sym} 20 1850 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l90 lab=vss}
T {series pair with n2} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=M1p4 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1850 0 1 {name=l91 lab=nb1}
C {lab_pin.sym} 400 1820 0 0 {name=l92 lab=y1}
C {lab_pin.sym} 440 1790 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 440 1820 0 1 {name=l94 lab=vdd}
T {output pull-up drives the feedback and the static inverter} 480 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=M1n4 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l95 lab=nb1}
C {lab_pin.sym} 820 1820 0 0 {name=l96 lab=y1}
C {lab_pin.sym} 860 1850 0 1 {name=l97 lab=e1}
C {lab_pin.sym} 860 1820 0 1 {name=l98 lab=vss}
T {series output pull-down matched to p4} 900 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=M1n5 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l99 lab=e1}
C {lab_pin.sym} 1240 1820 0 0 {name=l100 lab=ck}
C {lab_pin.sym} 1280 1850 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1280 1820 0 1 {name=l102 lab=vss}
T {series pair with n4} 1320 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1820 0 0 {name=M1pr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1850 0 1 {name=l103 lab=nb1}
C {lab_pin.sym} 1660 1820 0 0 {name=l104 lab=en}
C {lab_pin.sym} 1700 1790 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1700 1820 0 1 {name=l106 lab=vdd}
T {minimum reset, holds nb high while the clock is stopped} 1740 1860 0 0 0.2 0.2 {}
C {capa.sym} 0 2080 0 0 {name=Cw_x1 m=1 value=1.5f}
C {lab_pin.sym} 0 2050 0 0 {name=l107 lab=x1}
C {lab_pin.sym} 0 2110 0 0 {name=l108 lab=vss}
T {wire estimate} 40 2120 0 0 0.2 0.2 {}
C {capa.sym} 420 2080 0 0 {name=Cw_y1 m=1 value=1.5f}
C {lab_pin.sym} 420 2050 0 0 {name=l109 lab=y1}
C {lab_pin.sym} 420 2110 0 0 {name=l110 lab=vss}
T {wire estimate} 460 2120 0 0 0.2 0.2 {}
C {capa.sym} 840 2080 0 0 {name=Cw_nb1 m=1 value=2f}
C {lab_pin.sym} 840 2050 0 0 {name=l111 lab=nb1}
C {lab_pin.sym} 840 2110 0 0 {name=l112 lab=vss}
T {wire estimate} 880 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2080 0 0 {name=Mq1p L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 1 {name=l113 lab=c2}
C {lab_pin.sym} 1240 2080 0 0 {name=l114 lab=nb1}
C {lab_pin.sym} 1280 2050 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1280 2080 0 1 {name=l116 lab=vdd}
T {static output, clocks the second stage} 1320 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2080 0 0 {name=Mq1n L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l117 lab=c2}
C {lab_pin.sym} 1660 2080 0 0 {name=l118 lab=nb1}
C {lab_pin.sym} 1700 2110 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1700 2080 0 1 {name=l120 lab=vss}
T {static output, clocks the second stage} 1740 2120 0 0 0.2 0.2 {}
C {capa.sym} 0 2340 0 0 {name=Cw_c2 m=1 value=3f}
C {lab_pin.sym} 0 2310 0 0 {name=l121 lab=c2}
C {lab_pin.sym} 0 2370 0 0 {name=l122 lab=vss}
T {wire estimate} 40 2380 0 0 0.2 0.2 {}
T {second divide by 2} 0 2540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=M2p1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l123 lab=a2}
C {lab_pin.sym} -20 2860 0 0 {name=l124 lab=nb2}
C {lab_pin.sym} 20 2830 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 20 2860 0 1 {name=l126 lab=vdd}
T {series pull-up, half speed needed after the first stage} 60 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2860 0 0 {name=M2p2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2890 0 1 {name=l127 lab=x2}
C {lab_pin.sym} 400 2860 0 0 {name=l128 lab=c2}
C {lab_pin.sym} 440 2830 0 1 {name=l129 lab=a2}
C {lab_pin.sym} 440 2860 0 1 {name=l130 lab=vdd}
T {series pair with p1} 480 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=M2n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l131 lab=x2}
C {lab_pin.sym} 820 2860 0 0 {name=l132 lab=nb2}
C {lab_pin.sym} 860 2890 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 860 2860 0 1 {name=l134 lab=vss}
T {minimum width input pull-down} 900 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2860 0 0 {name=M2p3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2890 0 1 {name=l135 lab=y2}
C {lab_pin.sym} 1240 2860 0 0 {name=l136 lab=c2}
C {lab_pin.sym} 1280 2830 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1280 2860 0 1 {name=l138 lab=vdd}
T {precharge, small because this stage runs at half rate} 1320 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2860 0 0 {name=M2n2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l139 lab=y2}
C {lab_pin.sym} 1660 2860 0 0 {name=l140 lab=x2}
C {lab_pin.sym} 1700 2890 0 1 {name=l141 lab=b2}
C {lab_pin.sym} 1700 2860 0 1 {name=l142 lab=vss}
T {series discharge, small because this stage runs at half rate} 1740 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=M2n3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l143 lab=b2}
C {lab_pin.sym} -20 3120 0 0 {name=l144 lab=c2}
C {lab_pin.sym} 20 3150 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 3120 0 1 {name=l146 lab=vss}
T {series pair with n2} 60 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3120 0 0 {name=M2p4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3150 0 1 {name=l147 lab=nb2}
C {lab_pin.sym} 400 3120 0 0 {name=l148 lab=y2}
C {lab_pin.sym} 440 3090 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 440 3120 0 1 {name=l150 lab=vdd}
T {output pull-up for the feedback and the static inverter} 480 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3120 0 0 {name=M2n4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3090 0 1 {name=l151 lab=nb2}
C {lab_pin.sym} 820 3120 0 0 {name=l152 lab=y2}
C {lab_pin.sym} 860 3150 0 1 {name=l153 lab=e2}
C {lab_pin.sym} 860 3120 0 1 {name=l154 lab=vss}
T {series output pull-down} 900 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3120 0 0 {name=M2n5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 1 {name=l155 lab=e2}
C {lab_pin.sym} 1240 3120 0 0 {name=l156 lab=c2}
C {lab_pin.sym} 1280 3150 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1280 3120 0 1 {name=l158 lab=vss}
T {series pair with n4} 1320 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3120 0 0 {name=M2pr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3150 0 1 {name=l159 lab=nb2}
C {lab_pin.sym} 1660 3120 0 0 {name=l160 lab=en}
C {lab_pin.sym} 1700 3090 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1700 3120 0 1 {name=l162 lab=vdd}
T {minimum reset, holds nb high while the clock is stopped} 1740 3160 0 0 0.2 0.2 {}
C {capa.sym} 0 3380 0 0 {name=Cw_x2 m=1 value=1.5f}
C {lab_pin.sym} 0 3350 0 0 {name=l163 lab=x2}
C {lab_pin.sym} 0 3410 0 0 {name=l164 lab=vss}
T {wire estimate} 40 3420 0 0 0.2 0.2 {}
C {capa.sym} 420 3380 0 0 {name=Cw_y2 m=1 value=1.5f}
C {lab_pin.sym} 420 3350 0 0 {name=l165 lab=y2}
C {lab_pin.sym} 420 3410 0 0 {name=l166 lab=vss}
T {wire estimate} 460 3420 0 0 0.2 0.2 {}
C {capa.sym} 840 3380 0 0 {name=Cw_nb2 m=1 value=2f}
C {lab_pin.sym} 840 3350 0 0 {name=l167 lab=nb2}
C {lab_pin.sym} 840 3410 0 0 {name=l168 lab=vss}
T {wire estimate} 880 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3380 0 0 {name=Mq2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3410 0 1 {name=l169 lab=c3}
C {lab_pin.sym} 1240 3380 0 0 {name=l170 lab=nb2}
C {lab_pin.sym} 1280 3350 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1280 3380 0 1 {name=l172 lab=vdd}
T {static output, sharp edge for the last stage} 1320 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3380 0 0 {name=Mq2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3350 0 1 {name=l173 lab=c3}
C {lab_pin.sym} 1660 3380 0 0 {name=l174 lab=nb2}
C {lab_pin.sym} 1700 3410 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1700 3380 0 1 {name=l176 lab=vss}
T {static output, sharp edge for the last stage} 1740 3420 0 0 0.2 0.2 {}
C {capa.sym} 0 3640 0 0 {name=Cw_c3 m=1 value=4f}
C {lab_pin.sym} 0 3610 0 0 {name=l177 lab=c3}
C {lab_pin.sym} 0 3670 0 0 {name=l178 lab=vss}
T {wire estimate} 40 3680 0 0 0.2 0.2 {}
T {divide by 2 or 3} 0 3840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4160 0 0 {name=Mfpa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l179 lab=fa}
C {lab_pin.sym} -20 4160 0 0 {name=l180 lab=qa}
C {lab_pin.sym} 20 4130 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 20 4160 0 1 {name=l182 lab=vdd}
T {series pull-up of the select gate} 60 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4160 0 0 {name=Mfpb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4190 0 1 {name=l183 lab=da}
C {lab_pin.sym} 400 4160 0 0 {name=l184 lab=qb}
C {lab_pin.sym} 440 4130 0 1 {name=l185 lab=fa}
C {lab_pin.sym} 440 4160 0 1 {name=l186 lab=vdd}
T {parallel pull-up, qb branch} 480 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4160 0 0 {name=Mfpr L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4190 0 1 {name=l187 lab=da}
C {lab_pin.sym} 820 4160 0 0 {name=l188 lab=ratio12}
C {lab_pin.sym} 860 4130 0 1 {name=l189 lab=fa}
C {lab_pin.sym} 860 4160 0 1 {name=l190 lab=vdd}
T {parallel pull-up, ratio branch} 900 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4160 0 0 {name=Mfna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4130 0 1 {name=l191 lab=da}
C {lab_pin.sym} 1240 4160 0 0 {name=l192 lab=qa}
C {lab_pin.sym} 1280 4190 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1280 4160 0 1 {name=l194 lab=vss}
T {minimum pull-down, qa branch} 1320 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4160 0 0 {name=Mfnb L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4130 0 1 {name=l195 lab=da}
C {lab_pin.sym} 1660 4160 0 0 {name=l196 lab=qb}
C {lab_pin.sym} 1700 4190 0 1 {name=l197 lab=fb}
C {lab_pin.sym} 1700 4160 0 1 {name=l198 lab=vss}
T {series pull-down, qb branch} 1740 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4420 0 0 {name=Mfnr L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l199 lab=fb}
C {lab_pin.sym} -20 4420 0 0 {name=l200 lab=ratio12}
C {lab_pin.sym} 20 4450 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 20 4420 0 1 {name=l202 lab=vss}
T {series pull-down, ratio branch} 60 4460 0 0 0.2 0.2 {}
C {capa.sym} 420 4420 0 0 {name=Cw_da m=1 value=2f}
C {lab_pin.sym} 420 4390 0 0 {name=l203 lab=da}
C {lab_pin.sym} 420 4450 0 0 {name=l204 lab=vss}
T {wire estimate} 460 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4420 0 0 {name=Map1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4450 0 1 {name=l205 lab=aa}
C {lab_pin.sym} 820 4420 0 0 {name=l206 lab=da}
C {lab_pin.sym} 860 4390 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 860 4420 0 1 {name=l208 lab=vdd}
T {series pull-up, half speed needed after the first stage} 900 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4420 0 0 {name=Map2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4450 0 1 {name=l209 lab=xa}
C {lab_pin.sym} 1240 4420 0 0 {name=l210 lab=c3}
C {lab_pin.sym} 1280 4390 0 1 {name=l211 lab=aa}
C {lab_pin.sym} 1280 4420 0 1 {name=l212 lab=vdd}
T {series pair with p1} 1320 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4420 0 0 {name=Man1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4390 0 1 {name=l213 lab=xa}
C {lab_pin.sym} 1660 4420 0 0 {name=l214 lab=da}
C {lab_pin.sym} 1700 4450 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1700 4420 0 1 {name=l216 lab=vss}
T {minimum width input pull-down} 1740 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4680 0 0 {name=Map3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4710 0 1 {name=l217 lab=ya}
C {lab_pin.sym} -20 4680 0 0 {name=l218 lab=c3}
C {lab_pin.sym} 20 4650 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 4680 0 1 {name=l220 lab=vdd}
T {precharge, small because this stage runs at half rate} 60 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4680 0 0 {name=Man2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4650 0 1 {name=l221 lab=ya}
C {lab_pin.sym} 400 4680 0 0 {name=l222 lab=xa}
C {lab_pin.sym} 440 4710 0 1 {name=l223 lab=ba}
C {lab_pin.sym} 440 4680 0 1 {name=l224 lab=vss}
T {series discharge, small because this stage runs at half rate} 480 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4680 0 0 {name=Man3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4650 0 1 {name=l225 lab=ba}
C {lab_pin.sym} 820 4680 0 0 {name=l226 lab=c3}
C {lab_pin.sym} 860 4710 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 860 4680 0 1 {name=l228 lab=vss}
T {series pair with n2} 900 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4680 0 0 {name=Map4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4710 0 1 {name=l229 lab=nba}
C {lab_pin.sym} 1240 4680 0 0 {name=l230 lab=ya}
C {lab_pin.sym} 1280 4650 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1280 4680 0 1 {name=l232 lab=vdd}
T {output pull-up for the feedback and the static inverter} 1320 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4680 0 0 {name=Man4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4650 0 1 {name=l233 lab=nba}
C {lab_pin.sym} 1660 4680 0 0 {name=l234 lab=ya}
C {lab_pin.sym} 1700 4710 0 1 {name=l235 lab=ea}
C {lab_pin.sym} 1700 4680 0 1 {name=l236 lab=vss}
T {series output pull-down} 1740 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4940 0 0 {name=Man5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l237 lab=ea}
C {lab_pin.sym} -20 4940 0 0 {name=l238 lab=c3}
C {lab_pin.sym} 20 4970 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 20 4940 0 1 {name=l240 lab=vss}
T {series pair with n4} 60 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4940 0 0 {name=Mapr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4970 0 1 {name=l241 lab=nba}
C {lab_pin.sym} 400 4940 0 0 {name=l242 lab=en}
C {lab_pin.sym} 440 4910 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 440 4940 0 1 {name=l244 lab=vdd}
T {minimum reset, holds nb high while the clock is stopped} 480 4980 0 0 0.2 0.2 {}
C {capa.sym} 840 4940 0 0 {name=Cw_xa m=1 value=1.5f}
C {lab_pin.sym} 840 4910 0 0 {name=l245 lab=xa}
C {lab_pin.sym} 840 4970 0 0 {name=l246 lab=vss}
T {wire estimate} 880 4980 0 0 0.2 0.2 {}
C {capa.sym} 1260 4940 0 0 {name=Cw_ya m=1 value=1.5f}
C {lab_pin.sym} 1260 4910 0 0 {name=l247 lab=ya}
C {lab_pin.sym} 1260 4970 0 0 {name=l248 lab=vss}
T {wire estimate} 1300 4980 0 0 0.2 0.2 {}
C {capa.sym} 1680 4940 0 0 {name=Cw_nba m=1 value=2f}
C {lab_pin.sym} 1680 4910 0 0 {name=l249 lab=nba}
C {lab_pin.sym} 1680 4970 0 0 {name=l250 lab=vss}
T {wire estimate} 1720 4980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=Mqap L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5230 0 1 {name=l251 lab=qa}
C {lab_pin.sym} -20 5200 0 0 {name=l252 lab=nba}
C {lab_pin.sym} 20 5170 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 20 5200 0 1 {name=l254 lab=vdd}
T {static copy of the first state bit} 60 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5200 0 0 {name=Mqan L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 5170 0 1 {name=l255 lab=qa}
C {lab_pin.sym} 400 5200 0 0 {name=l256 lab=nba}
C {lab_pin.sym} 440 5230 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 440 5200 0 1 {name=l258 lab=vss}
T {static copy of the first state bit} 480 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 5200 0 0 {name=Mhap L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 5230 0 1 {name=l259 lab=qah}
C {lab_pin.sym} 820 5200 0 0 {name=l260 lab=qa}
C {lab_pin.sym} 860 5170 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 860 5200 0 1 {name=l262 lab=vdd}
T {hold delay, minimum size} 900 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 5200 0 0 {name=Mhan L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 5170 0 1 {name=l263 lab=qah}
C {lab_pin.sym} 1240 5200 0 0 {name=l264 lab=qa}
C {lab_pin.sym} 1280 5230 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1280 5200 0 1 {name=l266 lab=vss}
T {hold delay, minimum size} 1320 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 5200 0 0 {name=Mhbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 5230 0 1 {name=l267 lab=qad}
C {lab_pin.sym} 1660 5200 0 0 {name=l268 lab=qah}
C {lab_pin.sym} 1700 5170 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1700 5200 0 1 {name=l270 lab=vdd}
T {hold delay, minimum size} 1740 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5460 0 0 {name=Mhbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l271 lab=qad}
C {lab_pin.sym} -20 5460 0 0 {name=l272 lab=qah}
C {lab_pin.sym} 20 5490 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 20 5460 0 1 {name=l274 lab=vss}
T {hold delay, minimum size} 60 5500 0 0 0.2 0.2 {}
C {capa.sym} 420 5460 0 0 {name=Cw_qah m=1 value=1f}
C {lab_pin.sym} 420 5430 0 0 {name=l275 lab=qah}
C {lab_pin.sym} 420 5490 0 0 {name=l276 lab=vss}
T {wire estimate} 460 5500 0 0 0.2 0.2 {}
C {capa.sym} 840 5460 0 0 {name=Cw_qad m=1 value=1f}
C {lab_pin.sym} 840 5430 0 0 {name=l277 lab=qad}
C {lab_pin.sym} 840 5490 0 0 {name=l278 lab=vss}
T {wire estimate} 880 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 5460 0 0 {name=Mbp1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 5490 0 1 {name=l279 lab=ab}
C {lab_pin.sym} 1240 5460 0 0 {name=l280 lab=qad}
C {lab_pin.sym} 1280 5430 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1280 5460 0 1 {name=l282 lab=vdd}
T {series pull-up, half speed needed after the first stage} 1320 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 5460 0 0 {name=Mbp2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 5490 0 1 {name=l283 lab=xb}
C {lab_pin.sym} 1660 5460 0 0 {name=l284 lab=c3}
C {lab_pin.sym} 1700 5430 0 1 {name=l285 lab=ab}
C {lab_pin.sym} 1700 5460 0 1 {name=l286 lab=vdd}
T {series pair with p1} 1740 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5720 0 0 {name=Mbn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5690 0 1 {name=l287 lab=xb}
C {lab_pin.sym} -20 5720 0 0 {name=l288 lab=qad}
C {lab_pin.sym} 20 5750 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 20 5720 0 1 {name=l290 lab=vss}
T {minimum width input pull-down} 60 5760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5720 0 0 {name=Mbp3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 5750 0 1 {name=l291 lab=yb}
C {lab_pin.sym} 400 5720 0 0 {name=l292 lab=c3}
C {lab_pin.sym} 440 5690 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 440 5720 0 1 {name=l294 lab=vdd}
T {precharge, small because this stage runs at half rate} 480 5760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5720 0 0 {name=Mbn2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 5690 0 1 {name=l295 lab=yb}
C {lab_pin.sym} 820 5720 0 0 {name=l296 lab=xb}
C {lab_pin.sym} 860 5750 0 1 {name=l297 lab=bb}
C {lab_pin.sym} 860 5720 0 1 {name=l298 lab=vss}
T {series discharge, small because this stage runs at half rate} 900 5760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 5720 0 0 {name=Mbn3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 5690 0 1 {name=l299 lab=bb}
C {lab_pin.sym} 1240 5720 0 0 {name=l300 lab=c3}
C {lab_pin.sym} 1280 5750 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1280 5720 0 1 {name=l302 lab=vss}
T {series pair with n2} 1320 5760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 5720 0 0 {name=Mbp4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 5750 0 1 {name=l303 lab=nbb}
C {lab_pin.sym} 1660 5720 0 0 {name=l304 lab=yb}
C {lab_pin.sym} 1700 5690 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1700 5720 0 1 {name=l306 lab=vdd}
T {output pull-up for the feedback and the static inverter} 1740 5760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5980 0 0 {name=Mbn4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5950 0 1 {name=l307 lab=nbb}
C {lab_pin.sym} -20 5980 0 0 {name=l308 lab=yb}
C {lab_pin.sym} 20 6010 0 1 {name=l309 lab=eb}
C {lab_pin.sym} 20 5980 0 1 {name=l310 lab=vss}
T {series output pull-down} 60 6020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5980 0 0 {name=Mbn5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 5950 0 1 {name=l311 lab=eb}
C {lab_pin.sym} 400 5980 0 0 {name=l312 lab=c3}
C {lab_pin.sym} 440 6010 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 440 5980 0 1 {name=l314 lab=vss}
T {series pair with n4} 480 6020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 5980 0 0 {name=Mbpr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 6010 0 1 {name=l315 lab=nbb}
C {lab_pin.sym} 820 5980 0 0 {name=l316 lab=en}
C {lab_pin.sym} 860 5950 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 860 5980 0 1 {name=l318 lab=vdd}
T {minimum reset, holds nb high while the clock is stopped} 900 6020 0 0 0.2 0.2 {}
C {capa.sym} 1260 5980 0 0 {name=Cw_xb m=1 value=1.5f}
C {lab_pin.sym} 1260 5950 0 0 {name=l319 lab=xb}
C {lab_pin.sym} 1260 6010 0 0 {name=l320 lab=vss}
T {wire estimate} 1300 6020 0 0 0.2 0.2 {}
C {capa.sym} 1680 5980 0 0 {name=Cw_yb m=1 value=1.5f}
C {lab_pin.sym} 1680 5950 0 0 {name=l321 lab=yb}
C {lab_pin.sym} 1680 6010 0 0 {name=l322 lab=vss}
T {wire estimate} 1720 6020 0 0 0.2 0.2 {}
C {capa.sym} 0 6240 0 0 {name=Cw_nbb m=1 value=2f}
C {lab_pin.sym} 0 6210 0 0 {name=l323 lab=nbb}
C {lab_pin.sym} 0 6270 0 0 {name=l324 lab=vss}
T {wire estimate} 40 6280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 6240 0 0 {name=Mqbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 6270 0 1 {name=l325 lab=qb}
C {lab_pin.sym} 400 6240 0 0 {name=l326 lab=nbb}
C {lab_pin.sym} 440 6210 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 440 6240 0 1 {name=l328 lab=vdd}
T {static copy of the second state bit} 480 6280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6240 0 0 {name=Mqbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 6210 0 1 {name=l329 lab=qb}
C {lab_pin.sym} 820 6240 0 0 {name=l330 lab=nbb}
C {lab_pin.sym} 860 6270 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 860 6240 0 1 {name=l332 lab=vss}
T {static copy of the second state bit} 900 6280 0 0 0.2 0.2 {}
C {capa.sym} 1260 6240 0 0 {name=Cw_qa m=1 value=3f}
C {lab_pin.sym} 1260 6210 0 0 {name=l333 lab=qa}
C {lab_pin.sym} 1260 6270 0 0 {name=l334 lab=vss}
T {wire estimate} 1300 6280 0 0 0.2 0.2 {}
C {capa.sym} 1680 6240 0 0 {name=Cw_qb m=1 value=3f}
C {lab_pin.sym} 1680 6210 0 0 {name=l335 lab=qb}
C {lab_pin.sym} 1680 6270 0 0 {name=l336 lab=vss}
T {wire estimate} 1720 6280 0 0 0.2 0.2 {}
T {output driver} 0 6440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6760 0 0 {name=Mo1p L=0.15 W=1.28 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6790 0 1 {name=l337 lab=ob}
C {lab_pin.sym} -20 6760 0 0 {name=l338 lab=qb}
C {lab_pin.sym} 20 6730 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 20 6760 0 1 {name=l340 lab=vdd}
T {first buffer stage, fanout about three} 60 6800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 6760 0 0 {name=Mo1n L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 6730 0 1 {name=l341 lab=ob}
C {lab_pin.sym} 400 6760 0 0 {name=l342 lab=qb}
C {lab_pin.sym} 440 6790 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 440 6760 0 1 {name=l344 lab=vss}
T {first buffer stage, fanout about three} 480 6800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 6760 0 0 {name=Mo2p L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 6790 0 1 {name=l345 lab=out}
C {lab_pin.sym} 820 6760 0 0 {name=l346 lab=ob}
C {lab_pin.sym} 860 6730 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 860 6760 0 1 {name=l348 lab=vdd}
T {drives the pfd and the logic counter} 900 6800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 6760 0 0 {name=Mo2n L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 6730 0 1 {name=l349 lab=out}
C {lab_pin.sym} 1240 6760 0 0 {name=l350 lab=ob}
C {lab_pin.sym} 1280 6790 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1280 6760 0 1 {name=l352 lab=vss}
T {drives the pfd and the logic counter} 1320 6800 0 0 0.2 0.2 {}
C {capa.sym} 1680 6760 0 0 {name=Cw_ob m=1 value=2f}
C {lab_pin.sym} 1680 6730 0 0 {name=l353 lab=ob}
C {lab_pin.sym} 1680 6790 0 0 {name=l354 lab=vss}
T {wire estimate} 1720 6800 0 0 0.2 0.2 {}
C {capa.sym} 0 7020 0 0 {name=Cw_out m=1 value=5f}
C {lab_pin.sym} 0 6990 0 0 {name=l355 lab=out}
C {lab_pin.sym} 0 7050 0 0 {name=l356 lab=vss}
T {route to the pfd and the logic} 40 7060 0 0 0.2 0.2 {}
