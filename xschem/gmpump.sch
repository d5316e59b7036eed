v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transconductance pump} -400 -520 0 0 0.6 0.6 {}
T {Degenerated pfet pair at 20 uA a side, wide-swing cascoded mirrors, output legs in four groups of 1, 1, 2 and 4 legs of 2 units.
Code c steers 1 + c legs (2 + 2c units on a 12-unit diode) to vctrl during pulse; the other groups go to the dump node.} -400 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=gain0}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=gain1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=gain2}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=holdp}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=holdn}
C {ipin.sym} -400 0 0 0 {name=p10 lab=pulse}
C {iopin.sym} -400 40 0 0 {name=p11 lab=vctrl}

T {enable} 0 -200 0 0 0.4 0.4 {}
N -20 -60 -20 60 {lab=en}
N -60 0 -20 0 {lab=en}
N 20 -30 20 30 {lab=enb}
N 20 0 80 0 {lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l6 lab=vss}
T {minimum size, static} -60 110 0 0 0.2 0.2 {}

T {bias input} 300 -200 0 0 0.4 0.4 {}
N 280 60 280 10 {lab=ibias}
N 280 10 320 10 {lab=ibias}
N 320 10 320 30 {lab=ibias}
N 320 10 320 -20 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=Mdiode L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -20 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 320 90 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l9 lab=vss}
T {takes the bias current, long for matching} 260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=Mbgn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 500 60 0 0 {name=l11 lab=en}
C {lab_pin.sym} 540 90 0 1 {name=l12 lab=nb}
C {lab_pin.sym} 540 60 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -80 0 0 {name=Mbgp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -110 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 500 -80 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 540 -50 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 540 -80 0 1 {name=l17 lab=vdd}
T {pass gate, connects the mirror while enabled} 480 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 60 0 0 {name=Mnb_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 700 60 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 740 90 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 740 60 0 1 {name=l21 lab=vss}
T {holds the mirror off when disabled} 680 110 0 0 0.2 0.2 {}
N 940 -30 940 30 {lab=pb}
N 900 -60 900 -110 {lab=pb}
N 900 -110 960 -110 {lab=pb}
N 960 -110 960 0 {lab=pb}
N 940 0 960 0 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 920 -60 0 0 {name=Mpb L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=Mnb L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -90 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 940 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 900 60 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 940 90 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 940 60 0 1 {name=l26 lab=vss}
T {copies the bias to the pfet side; standard vt and 16 um2, matched to the tails} 880 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -60 0 0 {name=Mpb_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1120 -60 0 0 {name=l28 lab=en}
C {lab_pin.sym} 1160 -30 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 1160 -60 0 1 {name=l30 lab=vdd}
T {holds the tails off when disabled} 1100 -10 0 0 0.2 0.2 {}

T {cascode gate bias} 1400 -200 0 0 0.4 0.4 {}
N 1420 -30 1420 0 {lab=vcn}
N 1420 0 1420 30 {lab=vcn}
N 1420 90 1420 120 {lab=xn}
N 1380 150 1380 100 {lab=xn}
N 1380 100 1420 100 {lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=Mcbn_src L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1380 -60 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 1420 -60 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l34 lab=vcn}
C {sky130_fd_pr/res_high_po.sym} 1420 60 0 0 {name=Rcn W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 60 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=Mcbn_dio L=0.5 W=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 180 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l37 lab=vss}
T {quarter current, 120 kOhm drop sets the nfet mirror drains near 0.33 V (saturation 0.16 to 0.21 V);
diode of two cascode units at the cascodes' current density} 1460 -40 0 0 0.2 0.2 {}
N 1720 -30 1720 30 {lab=xp}
N 1680 -60 1680 -10 {lab=xp}
N 1680 -10 1720 -10 {lab=xp}
N 1720 90 1720 120 {lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -60 0 0 {name=Mcbp_dio L=0.5 W=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1720 -60 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1720 60 0 0 {name=Rcp W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 60 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=Mcbp_snk L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 105 0 1 {name=l41 lab=vcp}
C {lab_pin.sym} 1680 150 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1720 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1720 150 0 1 {name=l44 lab=vss}
T {120 kOhm leaves the pfet mirrors 0.22 V of drain (0.15 V with 80 kOhm, where the source side compressed), tt} 1760 170 0 0 0.2 0.2 {}

T {degenerated pair and wide-swing loads} 0 400 0 0 0.4 0.4 {}
N 20 530 20 590 {lab=s1}
N 20 650 20 710 {lab=d1}
N 20 770 20 830 {lab=e1}
N 20 560 60 560 {lab=s1}
N 20 620 60 620 {lab=s1}
N 60 560 60 620 {lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mtail1 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 20 500 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=Min1 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l48 lab=holdp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 740 0 0 {name=Mcd1 L=0.5 W=6 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 740 0 0 {name=l49 lab=vcn}
C {lab_pin.sym} 20 740 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=Mld1 L=1 W=6 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 860 0 0 {name=l51a lab=d1}
C {lab_pin.sym} 20 860 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l53 lab=d1}
N 420 530 420 590 {lab=s2}
N 420 650 420 710 {lab=d2}
N 420 770 420 830 {lab=e2}
N 420 560 460 560 {lab=s2}
N 420 620 460 620 {lab=s2}
N 460 560 460 620 {lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=Mtail2 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 620 0 0 {name=Min2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 620 0 0 {name=l57 lab=holdn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 740 0 0 {name=Mcd2 L=0.5 W=6 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 740 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 420 740 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 860 0 0 {name=Mld2 L=1 W=6 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 380 860 0 0 {name=l60a lab=d2}
C {lab_pin.sym} 420 860 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 680 0 1 {name=l62 lab=d2}
N 60 560 240 560 {lab=s1}
N 240 560 240 570 {lab=s1}
N 240 630 240 640 {lab=s2}
N 240 640 460 640 {lab=s2}
N 460 620 460 640 {lab=s2}
C {sky130_fd_pr/res_high_po.sym} 240 600 0 0 {name=Rdegen W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 600 0 0 {name=l63 lab=vss}
T {20 uA tails, standard vt W16/L2 (32 um2, about 0.5 % of current a tail)} -140 440 0 0 0.2 0.2 {}
T {standard vt, body on source: half the lvt's threshold mismatch, and its sources near 1.4 V leave the loads 0.75 V} -260 600 0 0 0.2 0.2 {}
T {20 kOhm with 20 uA a side: full scale near 0.47 V, so a current error of 1 % moves the zero about 2.3 mV (80 kOhm and 10 uA: 4.3 mV); code 4 about today's 59 uS; same material as the filter resistor} 160 660 0 0 0.2 0.2 {}
T {lvt cascode W0.5/L0.5 a finger; standard vt diode of 12 units (W0.5/L1 a unit, 6 um2) for mismatch; the pair's drain sits at the diode gate, about 0.76 V} -260 900 0 0 0.2 0.2 {}

T {fold of the holdn branch} 800 400 0 0 0.4 0.4 {}
N 820 530 820 590 {lab=g3}
N 820 650 820 710 {lab=d3}
N 820 770 820 830 {lab=f2}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=Mpd L=1 W=12 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l64a lab=d3}
C {lab_pin.sym} 820 500 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 620 0 0 {name=Mpcd L=0.5 W=6 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 620 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 820 620 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 740 0 0 {name=Mcof L=0.5 W=6 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 740 0 0 {name=l68 lab=vcn}
C {lab_pin.sym} 820 740 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 860 0 0 {name=Mof L=1 W=6 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 860 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 820 890 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 860 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 820 680 0 1 {name=l73 lab=d3}
T {copies the holdn branch 1:1 into a wide-swing pfet diode of 12 units (W1/L1 a unit, 12 um2), standard vt} 860 900 0 0 0.2 0.2 {}

T {output groups: base 2 units, gain0 2, gain1 4, gain2 8 (a unit is one W1/L1 pfet and W0.5/L1 nfet finger, a leg 2 units; cascodes two W0.5/L0.5 fingers a leg, the density of the diodes' cascodes)} 0 1100 0 0 0.4 0.4 {}
T {pfet source mirror, cascode, switches to vctrl and dump; nfet switches, cascode, sink mirror below} 0 1140 0 0 0.2 0.2 {}
N 20 1230 20 1290 {lab=ha}
N 20 1350 20 1410 {lab=opa}
N 20 1470 20 1530 {lab=vctrl}
N 20 1590 20 1650 {lab=ona}
N 20 1710 20 1770 {lab=ja}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Msrca L=1 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l75 lab=d3}
C {lab_pin.sym} 20 1200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Mscasa L=0.5 W=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l77 lab=vcp}
C {lab_pin.sym} 20 1320 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=Msona L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l79 lab=pulseb}
C {lab_pin.sym} 20 1440 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l81 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Mkona L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l82 lab=pe}
C {lab_pin.sym} 20 1560 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1680 0 0 {name=Mkcasa L=0.5 W=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l84 lab=vcn}
C {lab_pin.sym} 20 1680 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Msnka L=1 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l86 lab=d1}
C {lab_pin.sym} 20 1830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 1440 0 0 {name=Msdpa L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1410 0 1 {name=l89 lab=opa}
C {lab_pin.sym} 160 1440 0 0 {name=l90 lab=dmpba}
C {lab_pin.sym} 200 1440 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 200 1470 0 1 {name=l92 lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 180 1560 0 0 {name=Mkdna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1530 0 1 {name=l93 lab=dump}
C {lab_pin.sym} 160 1560 0 0 {name=l94 lab=dmpa}
C {lab_pin.sym} 200 1560 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 200 1590 0 1 {name=l96 lab=ona}
C {sky130_fd_pr/nfet_01v8.sym} 180 1320 0 0 {name=Mopoffa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1290 0 1 {name=l97 lab=opa}
C {lab_pin.sym} 160 1320 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 200 1350 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 200 1320 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 1680 0 0 {name=Monoffa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1650 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 160 1680 0 0 {name=l102 lab=en}
C {lab_pin.sym} 200 1680 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 200 1710 0 1 {name=l104 lab=ona}
T {base group, one leg of 2 units (nf 2), always steered by pulse} -20 1880 0 0 0.2 0.2 {}
N 520 1230 520 1290 {lab=h0}
N 520 1350 520 1410 {lab=op0}
N 520 1470 520 1530 {lab=vctrl}
N 520 1590 520 1650 {lab=on0}
N 520 1710 520 1770 {lab=j0}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=Msrc0 L=1 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l106 lab=d3}
C {lab_pin.sym} 520 1200 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1320 0 0 {name=Mscas0 L=0.5 W=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1320 0 0 {name=l108 lab=vcp}
C {lab_pin.sym} 520 1320 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1440 0 0 {name=Mson0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1440 0 0 {name=l110 lab=selb0}
C {lab_pin.sym} 520 1440 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 520 1500 0 1 {name=l112 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 500 1560 0 0 {name=Mkon0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1560 0 0 {name=l113 lab=sel0}
C {lab_pin.sym} 520 1560 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1680 0 0 {name=Mkcas0 L=0.5 W=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1680 0 0 {name=l115 lab=vcn}
C {lab_pin.sym} 520 1680 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=Msnk0 L=1 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=l117 lab=d1}
C {lab_pin.sym} 520 1830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 1440 0 0 {name=Msdp0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1410 0 1 {name=l120 lab=op0}
C {lab_pin.sym} 660 1440 0 0 {name=l121 lab=dmpb0}
C {lab_pin.sym} 700 1440 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 700 1470 0 1 {name=l123 lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 680 1560 0 0 {name=Mkdn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1530 0 1 {name=l124 lab=dump}
C {lab_pin.sym} 660 1560 0 0 {name=l125 lab=dmp0}
C {lab_pin.sym} 700 1560 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 700 1590 0 1 {name=l127 lab=on0}
C {sky130_fd_pr/nfet_01v8.sym} 680 1320 0 0 {name=Mopoff0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1290 0 1 {name=l128 lab=op0}
C {lab_pin.sym} 660 1320 0 0 {name=l129 lab=enb}
C {lab_pin.sym} 700 1350 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 700 1320 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 1680 0 0 {name=Monoff0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1650 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 660 1680 0 0 {name=l133 lab=en}
C {lab_pin.sym} 700 1680 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 700 1710 0 1 {name=l135 lab=on0}
T {gain0 group, one leg of 2 units (nf 2)} 480 1880 0 0 0.2 0.2 {}
N 1020 1230 1020 1290 {lab=h1}
N 1020 1350 1020 1410 {lab=op1}
N 1020 1470 1020 1530 {lab=vctrl}
N 1020 1590 1020 1650 {lab=on1}
N 1020 1710 1020 1770 {lab=j1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=Msrc1 L=1 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l137 lab=d3}
C {lab_pin.sym} 1020 1200 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1320 0 0 {name=Mscas1 L=0.5 W=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1320 0 0 {name=l139 lab=vcp}
C {lab_pin.sym} 1020 1320 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=Mson1 L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1440 0 0 {name=l141 lab=selb1}
C {lab_pin.sym} 1020 1440 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1020 1500 0 1 {name=l143 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1560 0 0 {name=Mkon1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1560 0 0 {name=l144 lab=sel1}
C {lab_pin.sym} 1020 1560 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1680 0 0 {name=Mkcas1 L=0.5 W=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1680 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 1020 1680 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=Msnk1 L=1 W=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l148 lab=d1}
C {lab_pin.sym} 1020 1830 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1440 0 0 {name=Msdp1 L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 1 {name=l151 lab=op1}
C {lab_pin.sym} 1160 1440 0 0 {name=l152 lab=dmpb1}
C {lab_pin.sym} 1200 1440 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1200 1470 0 1 {name=l154 lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1560 0 0 {name=Mkdn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 1 {name=l155 lab=dump}
C {lab_pin.sym} 1160 1560 0 0 {name=l156 lab=dmp1}
C {lab_pin.sym} 1200 1560 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1200 1590 0 1 {name=l158 lab=on1}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1320 0 0 {name=Mopoff1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1290 0 1 {name=l159 lab=op1}
C {lab_pin.sym} 1160 1320 0 0 {name=l160 lab=enb}
C {lab_pin.sym} 1200 1350 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1200 1320 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1680 0 0 {name=Monoff1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1650 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1160 1680 0 0 {name=l164 lab=en}
C {lab_pin.sym} 1200 1680 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1200 1710 0 1 {name=l166 lab=on1}
T {gain1 group, two legs of 2 units (nf 4); switches W2, sized for the old 12.5 uA} 980 1880 0 0 0.2 0.2 {}
N 1520 1230 1520 1290 {lab=h2}
N 1520 1350 1520 1410 {lab=op2}
N 1520 1470 1520 1530 {lab=vctrl}
N 1520 1590 1520 1650 {lab=on2}
N 1520 1710 1520 1770 {lab=j2}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=Msrc2 L=1 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l168 lab=d3}
C {lab_pin.sym} 1520 1200 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1320 0 0 {name=Mscas2 L=0.5 W=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1320 0 0 {name=l170 lab=vcp}
C {lab_pin.sym} 1520 1320 0 1 {name=l171 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1440 0 0 {name=Mson2 L=0.15 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1440 0 0 {name=l172 lab=selb2}
C {lab_pin.sym} 1520 1440 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1520 1500 0 1 {name=l174 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=Mkon2 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1560 0 0 {name=l175 lab=sel2}
C {lab_pin.sym} 1520 1560 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1680 0 0 {name=Mkcas2 L=0.5 W=4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1680 0 0 {name=l177 lab=vcn}
C {lab_pin.sym} 1520 1680 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=Msnk2 L=1 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1800 0 0 {name=l179 lab=d1}
C {lab_pin.sym} 1520 1830 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1440 0 0 {name=Msdp2 L=0.15 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l182 lab=op2}
C {lab_pin.sym} 1660 1440 0 0 {name=l183 lab=dmpb2}
C {lab_pin.sym} 1700 1440 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 1700 1470 0 1 {name=l185 lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=Mkdn2 L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l186 lab=dump}
C {lab_pin.sym} 1660 1560 0 0 {name=l187 lab=dmp2}
C {lab_pin.sym} 1700 1560 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1700 1590 0 1 {name=l189 lab=on2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1320 0 0 {name=Mopoff2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l190 lab=op2}
C {lab_pin.sym} 1660 1320 0 0 {name=l191 lab=enb}
C {lab_pin.sym} 1700 1350 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1700 1320 0 1 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1680 0 0 {name=Monoff2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1650 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 1660 1680 0 0 {name=l195 lab=en}
C {lab_pin.sym} 1700 1680 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 1700 1710 0 1 {name=l197 lab=on2}
T {gain2 group, four legs of 2 units (nf 8); switches W4 and nfet W0.84, sized for the old 25 uA} 1480 1880 0 0 0.2 0.2 {}
T {nfet switches minimum for low injection; pfet switches W1 a leg, since at W0.42 the source leg node rose to 1.12 V with vctrl at 0.85 V (1.04 V at W1); switch width follows the group current, so every source leg node sits at the same level (1.00 V at vctrl 0.5 V, code 7, tt); off pulls hold each vctrl switch reverse biased when disabled} 0 1920 0 0 0.2 0.2 {}

T {steering logic, minimum size gates} 0 2050 0 0 0.4 0.4 {}
T {pulseb = not (pulse and en), pe its inverse; the base group's switches} 0 2100 0 0 0.2 0.2 {}
N 20 2230 20 2260 {lab=pulseb}
N 140 2230 140 2260 {lab=pulseb}
N 20 2260 140 2260 {lab=pulseb}
N 20 2260 20 2290 {lab=pulseb}
N 20 2350 20 2410 {lab=m1}
N 140 2260 280 2260 {lab=pulseb}
N 280 2200 280 2320 {lab=pulseb}
N 320 2230 320 2290 {lab=pe}
N 320 2260 400 2260 {lab=pe}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=Mg1pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l201 lab=pulse}
C {lab_pin.sym} 20 2200 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 2200 0 0 {name=Mg1pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 2170 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 100 2200 0 0 {name=l204 lab=en}
C {lab_pin.sym} 140 2200 0 1 {name=l205 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=Mg1na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2320 0 0 {name=l206 lab=pulse}
C {lab_pin.sym} 20 2320 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2440 0 0 {name=Mg1nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2440 0 0 {name=l208 lab=en}
C {lab_pin.sym} 20 2470 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 20 2440 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=Mg1ip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 320 2200 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2320 0 0 {name=Mg1in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2350 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 320 2320 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 400 2260 0 1 {name=l215 lab=pe}
C {lab_pin.sym} 200 2260 0 1 {name=l216 lab=pulseb}

T {dump switches of the base group: on while enabled and not pumping} 0 2600 0 0 0.2 0.2 {}
N 20 2730 20 2760 {lab=dmpba}
N 140 2730 140 2760 {lab=dmpba}
N 20 2760 140 2760 {lab=dmpba}
N 20 2760 20 2790 {lab=dmpba}
N 20 2850 20 2910 {lab=m2}
N 140 2760 280 2760 {lab=dmpba}
N 280 2700 280 2820 {lab=dmpba}
N 320 2730 320 2790 {lab=dmpa}
N 320 2760 400 2760 {lab=dmpa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=Mg2pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l221 lab=pulseb}
C {lab_pin.sym} 20 2700 0 1 {name=l222 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 2700 0 0 {name=Mg2pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 2670 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 100 2700 0 0 {name=l224 lab=en}
C {lab_pin.sym} 140 2700 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2820 0 0 {name=Mg2na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2820 0 0 {name=l226 lab=pulseb}
C {lab_pin.sym} 20 2820 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2940 0 0 {name=Mg2nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2940 0 0 {name=l228 lab=en}
C {lab_pin.sym} 20 2970 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 20 2940 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2700 0 0 {name=Mg2ip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2670 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 320 2700 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2820 0 0 {name=Mg2in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2850 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 320 2820 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 400 2760 0 1 {name=l235 lab=dmpa}
C {lab_pin.sym} 200 2760 0 1 {name=l236 lab=dmpba}

T {gain0 selection} 600 2100 0 0 0.2 0.2 {}
N 620 2230 620 2260 {lab=selb0}
N 740 2230 740 2260 {lab=selb0}
N 620 2260 740 2260 {lab=selb0}
N 620 2260 620 2290 {lab=selb0}
N 620 2350 620 2410 {lab=m3}
N 740 2260 880 2260 {lab=selb0}
N 880 2200 880 2320 {lab=selb0}
N 920 2230 920 2290 {lab=sel0}
N 920 2260 1000 2260 {lab=sel0}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=Mg3pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 580 2200 0 0 {name=l241 lab=pe}
C {lab_pin.sym} 620 2200 0 1 {name=l242 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2200 0 0 {name=Mg3pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 700 2200 0 0 {name=l244 lab=gain0}
C {lab_pin.sym} 740 2200 0 1 {name=l245 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2320 0 0 {name=Mg3na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2320 0 0 {name=l246 lab=pe}
C {lab_pin.sym} 620 2320 0 1 {name=l247 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2440 0 0 {name=Mg3nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2440 0 0 {name=l248 lab=gain0}
C {lab_pin.sym} 620 2470 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 620 2440 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2200 0 0 {name=Mg3ip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 920 2200 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2320 0 0 {name=Mg3in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2350 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 920 2320 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1000 2260 0 1 {name=l255 lab=sel0}
C {lab_pin.sym} 800 2260 0 1 {name=l256 lab=selb0}

N 620 2730 620 2760 {lab=dmpb0}
N 740 2730 740 2760 {lab=dmpb0}
N 620 2760 740 2760 {lab=dmpb0}
N 620 2760 620 2790 {lab=dmpb0}
N 620 2850 620 2910 {lab=m4}
N 740 2760 880 2760 {lab=dmpb0}
N 880 2700 880 2820 {lab=dmpb0}
N 920 2730 920 2790 {lab=dmp0}
N 920 2760 1000 2760 {lab=dmp0}
C {sky130_fd_pr/pfet_01v8.sym} 600 2700 0 0 {name=Mg4pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 580 2700 0 0 {name=l261 lab=selb0}
C {lab_pin.sym} 620 2700 0 1 {name=l262 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2700 0 0 {name=Mg4pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2670 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 700 2700 0 0 {name=l264 lab=en}
C {lab_pin.sym} 740 2700 0 1 {name=l265 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2820 0 0 {name=Mg4na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2820 0 0 {name=l266 lab=selb0}
C {lab_pin.sym} 620 2820 0 1 {name=l267 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2940 0 0 {name=Mg4nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2940 0 0 {name=l268 lab=en}
C {lab_pin.sym} 620 2970 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 620 2940 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2700 0 0 {name=Mg4ip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2670 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 920 2700 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2820 0 0 {name=Mg4in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2850 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 920 2820 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 1000 2760 0 1 {name=l275 lab=dmp0}
C {lab_pin.sym} 800 2760 0 1 {name=l276 lab=dmpb0}

T {gain1 selection} 1200 2100 0 0 0.2 0.2 {}
N 1220 2230 1220 2260 {lab=selb1}
N 1340 2230 1340 2260 {lab=selb1}
N 1220 2260 1340 2260 {lab=selb1}
N 1220 2260 1220 2290 {lab=selb1}
N 1220 2350 1220 2410 {lab=m5}
N 1340 2260 1480 2260 {lab=selb1}
N 1480 2200 1480 2320 {lab=selb1}
N 1520 2230 1520 2290 {lab=sel1}
N 1520 2260 1600 2260 {lab=sel1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=Mg5pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 1180 2200 0 0 {name=l281 lab=pe}
C {lab_pin.sym} 1220 2200 0 1 {name=l282 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2200 0 0 {name=Mg5pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2170 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1300 2200 0 0 {name=l284 lab=gain1}
C {lab_pin.sym} 1340 2200 0 1 {name=l285 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2320 0 0 {name=Mg5na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2320 0 0 {name=l286 lab=pe}
C {lab_pin.sym} 1220 2320 0 1 {name=l287 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2440 0 0 {name=Mg5nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2440 0 0 {name=l288 lab=gain1}
C {lab_pin.sym} 1220 2470 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 1220 2440 0 1 {name=l290 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2200 0 0 {name=Mg5ip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1520 2200 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2320 0 0 {name=Mg5in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2350 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1520 2320 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 1600 2260 0 1 {name=l295 lab=sel1}
C {lab_pin.sym} 1400 2260 0 1 {name=l296 lab=selb1}

N 1220 2730 1220 2760 {lab=dmpb1}
N 1340 2730 1340 2760 {lab=dmpb1}
N 1220 2760 1340 2760 {lab=dmpb1}
N 1220 2760 1220 2790 {lab=dmpb1}
N 1220 2850 1220 2910 {lab=m6}
N 1340 2760 1480 2760 {lab=dmpb1}
N 1480 2700 1480 2820 {lab=dmpb1}
N 1520 2730 1520 2790 {lab=dmp1}
N 1520 2760 1600 2760 {lab=dmp1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=Mg6pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l301 lab=selb1}
C {lab_pin.sym} 1220 2700 0 1 {name=l302 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2700 0 0 {name=Mg6pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2670 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1300 2700 0 0 {name=l304 lab=en}
C {lab_pin.sym} 1340 2700 0 1 {name=l305 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2820 0 0 {name=Mg6na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2820 0 0 {name=l306 lab=selb1}
C {lab_pin.sym} 1220 2820 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2940 0 0 {name=Mg6nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2940 0 0 {name=l308 lab=en}
C {lab_pin.sym} 1220 2970 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1220 2940 0 1 {name=l310 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2700 0 0 {name=Mg6ip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1520 2700 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2820 0 0 {name=Mg6in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1520 2820 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1600 2760 0 1 {name=l315 lab=dmp1}
C {lab_pin.sym} 1400 2760 0 1 {name=l316 lab=dmpb1}

T {gain2 selection} 1800 2100 0 0 0.2 0.2 {}
N 1820 2230 1820 2260 {lab=selb2}
N 1940 2230 1940 2260 {lab=selb2}
N 1820 2260 1940 2260 {lab=selb2}
N 1820 2260 1820 2290 {lab=selb2}
N 1820 2350 1820 2410 {lab=m7}
N 1940 2260 2080 2260 {lab=selb2}
N 2080 2200 2080 2320 {lab=selb2}
N 2120 2230 2120 2290 {lab=sel2}
N 2120 2260 2200 2260 {lab=sel2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=Mg7pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 1780 2200 0 0 {name=l321 lab=pe}
C {lab_pin.sym} 1820 2200 0 1 {name=l322 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2200 0 0 {name=Mg7pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2170 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1900 2200 0 0 {name=l324 lab=gain2}
C {lab_pin.sym} 1940 2200 0 1 {name=l325 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2320 0 0 {name=Mg7na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2320 0 0 {name=l326 lab=pe}
C {lab_pin.sym} 1820 2320 0 1 {name=l327 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2440 0 0 {name=Mg7nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2440 0 0 {name=l328 lab=gain2}
C {lab_pin.sym} 1820 2470 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 1820 2440 0 1 {name=l330 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2200 0 0 {name=Mg7ip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 2120 2200 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2320 0 0 {name=Mg7in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2350 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 2120 2320 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 2200 2260 0 1 {name=l335 lab=sel2}
C {lab_pin.sym} 2000 2260 0 1 {name=l336 lab=selb2}

N 1820 2730 1820 2760 {lab=dmpb2}
N 1940 2730 1940 2760 {lab=dmpb2}
N 1820 2760 1940 2760 {lab=dmpb2}
N 1820 2760 1820 2790 {lab=dmpb2}
N 1820 2850 1820 2910 {lab=m8}
N 1940 2760 2080 2760 {lab=dmpb2}
N 2080 2700 2080 2820 {lab=dmpb2}
N 2120 2730 2120 2790 {lab=dmp2}
N 2120 2760 2200 2760 {lab=dmp2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2700 0 0 {name=Mg8pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 1780 2700 0 0 {name=l341 lab=selb2}
C {lab_pin.sym} 1820 2700 0 1 {name=l342 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2700 0 0 {name=Mg8pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2670 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1900 2700 0 0 {name=l344 lab=en}
C {lab_pin.sym} 1940 2700 0 1 {name=l345 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2820 0 0 {name=Mg8na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2820 0 0 {name=l346 lab=selb2}
C {lab_pin.sym} 1820 2820 0 1 {name=l347 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2940 0 0 {name=Mg8nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2940 0 0 {name=l348 lab=en}
C {lab_pin.sym} 1820 2970 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 1820 2940 0 1 {name=l350 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2700 0 0 {name=Mg8ip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 2120 2700 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2820 0 0 {name=Mg8in L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2850 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 2120 2820 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 2200 2760 0 1 {name=l355 lab=dmp2}
C {lab_pin.sym} 2000 2760 0 1 {name=l356 lab=dmpb2}

T {dump follower} 2400 2100 0 0 0.4 0.4 {}
T {the dump node follows vctrl, so a leg switched from dump to vctrl carries no charge of its own node across} 2400 2140 0 0 0.2 0.2 {}
N 2420 2230 2420 2290 {lab=fa}
N 2720 2230 2720 2290 {lab=dump}
N 2420 2350 2420 2380 {lab=ft}
N 2420 2380 2720 2380 {lab=ft}
N 2720 2350 2720 2380 {lab=ft}
N 2570 2380 2570 2410 {lab=ft}
N 2380 2200 2380 2250 {lab=fa}
N 2380 2250 2420 2250 {lab=fa}
N 2680 2320 2680 2270 {lab=dump}
N 2680 2270 2720 2270 {lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2200 0 0 {name=Mfla L=1 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 2420 2200 0 1 {name=l361 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2200 0 0 {name=Mflb L=1 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2170 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 2680 2200 0 0 {name=l363 lab=fa}
C {lab_pin.sym} 2720 2200 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2320 0 0 {name=Mfia L=0.5 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 2320 0 0 {name=l365 lab=vctrl}
C {lab_pin.sym} 2420 2320 0 1 {name=l366 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 2320 0 0 {name=Mfib L=0.5 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 2320 0 1 {name=l367 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2550 2440 0 0 {name=Mftail L=2 W=6 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2530 2440 0 0 {name=l368 lab=nb}
C {lab_pin.sym} 2570 2470 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 2570 2440 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 2760 2270 0 1 {name=l371 lab=dump}
C {lab_pin.sym} 2420 2260 0 1 {name=l372 lab=fa}
C {lab_pin.sym} 2500 2380 0 1 {name=l373 lab=ft}
N 2720 2270 2760 2270 {lab=dump}
T {unity-gain OTA of six units: a 30 uA tail from the bias mirror holds the dump against the unselected legs' signal current
(about 14 uA at 150 mV held; with 5 uA the dump sat near 1.0 to 1.4 V at 60 mV held and each pulse depended on the periods
before); pair at L 0.5, so the channel charge that it draws from vctrl at enable stays near the former follower's (at L 1 it
dipped vctrl by 5 mV); at 60 mV held the dump stays within 84 mV of vctrl, but the tail leaves saturation at vctrl 0.5 V and
the pair at 1.2 V; off with the mirror when disabled (the dump switches are then open)} 2400 2520 0 0 0.2 0.2 {}

T {wire loads} 0 3100 0 0 0.4 0.4 {}
C {capa.sym} 0 3220 0 0 {name=Cw_nb m=1 value=3f}
C {lab_pin.sym} 0 3190 0 0 {name=lw0a lab=nb}
C {lab_pin.sym} 0 3250 0 0 {name=lw0b lab=vss}
C {capa.sym} 200 3220 0 0 {name=Cw_pb m=1 value=3f}
C {lab_pin.sym} 200 3190 0 0 {name=lw1a lab=pb}
C {lab_pin.sym} 200 3250 0 0 {name=lw1b lab=vss}
C {capa.sym} 400 3220 0 0 {name=Cw_vcn m=1 value=2f}
C {lab_pin.sym} 400 3190 0 0 {name=lw2a lab=vcn}
C {lab_pin.sym} 400 3250 0 0 {name=lw2b lab=vss}
C {capa.sym} 600 3220 0 0 {name=Cw_vcp m=1 value=2f}
C {lab_pin.sym} 600 3190 0 0 {name=lw3a lab=vcp}
C {lab_pin.sym} 600 3250 0 0 {name=lw3b lab=vss}
C {capa.sym} 800 3220 0 0 {name=Cw_s1 m=1 value=2f}
C {lab_pin.sym} 800 3190 0 0 {name=lw4a lab=s1}
C {lab_pin.sym} 800 3250 0 0 {name=lw4b lab=vss}
C {capa.sym} 1000 3220 0 0 {name=Cw_s2 m=1 value=2f}
C {lab_pin.sym} 1000 3190 0 0 {name=lw5a lab=s2}
C {lab_pin.sym} 1000 3250 0 0 {name=lw5b lab=vss}
C {capa.sym} 1200 3220 0 0 {name=Cw_d1 m=1 value=3f}
C {lab_pin.sym} 1200 3190 0 0 {name=lw6a lab=d1}
C {lab_pin.sym} 1200 3250 0 0 {name=lw6b lab=vss}
C {capa.sym} 1400 3220 0 0 {name=Cw_d2 m=1 value=2f}
C {lab_pin.sym} 1400 3190 0 0 {name=lw7a lab=d2}
C {lab_pin.sym} 1400 3250 0 0 {name=lw7b lab=vss}
C {capa.sym} 1600 3220 0 0 {name=Cw_d3 m=1 value=3f}
C {lab_pin.sym} 1600 3190 0 0 {name=lw8a lab=d3}
C {lab_pin.sym} 1600 3250 0 0 {name=lw8b lab=vss}
C {capa.sym} 1800 3220 0 0 {name=Cw_opa m=1 value=2f}
C {lab_pin.sym} 1800 3190 0 0 {name=lw9a lab=opa}
C {lab_pin.sym} 1800 3250 0 0 {name=lw9b lab=vss}
C {capa.sym} 0 3380 0 0 {name=Cw_ona m=1 value=2f}
C {lab_pin.sym} 0 3350 0 0 {name=lw10a lab=ona}
C {lab_pin.sym} 0 3410 0 0 {name=lw10b lab=vss}
C {capa.sym} 200 3380 0 0 {name=Cw_op0 m=1 value=2f}
C {lab_pin.sym} 200 3350 0 0 {name=lw11a lab=op0}
C {lab_pin.sym} 200 3410 0 0 {name=lw11b lab=vss}
C {capa.sym} 400 3380 0 0 {name=Cw_on0 m=1 value=2f}
C {lab_pin.sym} 400 3350 0 0 {name=lw12a lab=on0}
C {lab_pin.sym} 400 3410 0 0 {name=lw12b lab=vss}
C {capa.sym} 600 3380 0 0 {name=Cw_op1 m=1 value=2f}
C {lab_pin.sym} 600 3350 0 0 {name=lw13a lab=op1}
C {lab_pin.sym} 600 3410 0 0 {name=lw13b lab=vss}
C {capa.sym} 800 3380 0 0 {name=Cw_on1 m=1 value=2f}
C {lab_pin.sym} 800 3350 0 0 {name=lw14a lab=on1}
C {lab_pin.sym} 800 3410 0 0 {name=lw14b lab=vss}
C {capa.sym} 1000 3380 0 0 {name=Cw_op2 m=1 value=2f}
C {lab_pin.sym} 1000 3350 0 0 {name=lw15a lab=op2}
C {lab_pin.sym} 1000 3410 0 0 {name=lw15b lab=vss}
C {capa.sym} 1200 3380 0 0 {name=Cw_on2 m=1 value=2f}
C {lab_pin.sym} 1200 3350 0 0 {name=lw16a lab=on2}
C {lab_pin.sym} 1200 3410 0 0 {name=lw16b lab=vss}
C {capa.sym} 1400 3380 0 0 {name=Cw_dump m=1 value=4f}
C {lab_pin.sym} 1400 3350 0 0 {name=lw17a lab=dump}
C {lab_pin.sym} 1400 3410 0 0 {name=lw17b lab=vss}
C {capa.sym} 1600 3380 0 0 {name=Cw_pulseb m=1 value=2f}
C {lab_pin.sym} 1600 3350 0 0 {name=lw18a lab=pulseb}
C {lab_pin.sym} 1600 3410 0 0 {name=lw18b lab=vss}
C {capa.sym} 1800 3380 0 0 {name=Cw_pe m=1 value=3f}
C {lab_pin.sym} 1800 3350 0 0 {name=lw19a lab=pe}
C {lab_pin.sym} 1800 3410 0 0 {name=lw19b lab=vss}
T {wire estimates} 0 3540 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 10 0 1 {name=l400 lab=pb}
C {lab_pin.sym} 150 560 0 1 {name=l401 lab=s1}
C {lab_pin.sym} 300 640 0 1 {name=l402 lab=s2}
C {lab_pin.sym} 20 1380 0 1 {name=l403 lab=opa}
C {lab_pin.sym} 20 1620 0 1 {name=l404 lab=ona}
C {lab_pin.sym} 520 1380 0 1 {name=l405 lab=op0}
C {lab_pin.sym} 520 1620 0 1 {name=l406 lab=on0}
C {lab_pin.sym} 1020 1380 0 1 {name=l407 lab=op1}
C {lab_pin.sym} 1020 1620 0 1 {name=l408 lab=on1}
C {lab_pin.sym} 1520 1380 0 1 {name=l409 lab=op2}
C {lab_pin.sym} 1520 1620 0 1 {name=l410 lab=on2}
