v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring bias} -400 -520 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vctrl}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ibias}
T {enable} 0 1700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MENP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 1800 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 1770 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l4 lab=vdd}
T {enable inverter} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 2000 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 2030 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l8 lab=vss}
T {enable inverter} 60 2040 0 0 0.2 0.2 {}
T {constant-gm reference} 0 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1 L=1.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vdd}
T {mirror, long for matching, low threshold for headroom at slow and cold corners} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MP2 L=1.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 420 -130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=vdd}
T {mirror diode, same as its twin} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 L=1.0 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l17 lab=nb}
C {lab_pin.sym} -20 150 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l20 lab=vss}
T {unit device, long for matching} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN2 L=1.0 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 420 180 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=vss}
T {four units, sets gm with RS} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=RS W=0.69 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=ns}
C {lab_pin.sym} 420 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 400 300 0 0 {name=l27 lab=vss}
T {sets the reference gm, wide for matching} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MOFF1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l28 lab=pb}
C {lab_pin.sym} 780 -100 0 0 {name=l29 lab=en}
C {lab_pin.sym} 820 -130 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l31 lab=vdd}
T {turns the mirrors off while disabled} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MOFF2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l32 lab=nb}
C {lab_pin.sym} 780 150 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 820 180 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l35 lab=vss}
T {turns the reference off while disabled} 860 190 0 0 0.2 0.2 {}
T {start-up} 1200 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MSU1 L=8.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l36 lab=sx}
C {lab_pin.sym} 1180 -100 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 1220 -130 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l39 lab=vdd}
T {long and weak, about a microampere when enabled} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MSU2 L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l40 lab=sx}
C {lab_pin.sym} 1180 150 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 1220 180 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l43 lab=vss}
T {outruns the pull-up once the reference runs} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MSU3 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l44 lab=pb}
C {lab_pin.sym} 1580 -100 0 0 {name=l45 lab=sx}
C {lab_pin.sym} 1620 -70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l47 lab=vss}
T {pulls the mirror gate down until the loop starts} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MSU4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l48 lab=sx}
C {lab_pin.sym} 1580 150 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1620 180 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=l51 lab=vss}
T {holds the start-up gate low while disabled} 1660 190 0 0 0.2 0.2 {}
T {mirror outputs} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP3 L=1.0 W=24.0 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l52 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 20 570 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l55 lab=vdd}
T {six units, 58 uA: only 26 % of the vbn current at vctrl 0.85 V, tt (85 % planned)} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MP5 L=1.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l56 lab=ibias}
C {lab_pin.sym} 380 600 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 420 570 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l59 lab=vdd}
T {one unit, 10.8 uA for the gm pump at tt} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNTA L=1.0 W=36 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l60 lab=sa}
C {lab_pin.sym} 780 600 0 0 {name=l61 lab=nb}
C {lab_pin.sym} 820 630 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l63 lab=vss}
T {nine units; in triode, drain at 0.15 V at vctrl 0.85 V, tt} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNTB L=1.0 W=36 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l64 lab=sb}
C {lab_pin.sym} 1180 600 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1220 630 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l67 lab=vss}
T {nine units; in triode, drain at 0.15 V at vctrl 0.85 V, tt} 1260 640 0 0 0.2 0.2 {}
T {control pair} 0 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MCA L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l68 lab=pd}
C {lab_pin.sym} -20 1000 0 0 {name=l69 lab=vctrl}
C {lab_pin.sym} 20 1030 0 1 {name=l70 lab=sa}
C {lab_pin.sym} 20 1000 0 1 {name=l71 lab=vss}
T {low threshold, still leaves the tails only 0.15 V} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MCB L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l73 lab=vmid}
C {lab_pin.sym} 420 1030 0 1 {name=l74 lab=sb}
C {lab_pin.sym} 420 1000 0 1 {name=l75 lab=vss}
T {same as its twin} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1000 0 0 {name=RDEG W=1.41 L=14.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 970 0 0 {name=l76 lab=sa}
C {lab_pin.sym} 820 1030 0 0 {name=l77 lab=sb}
C {lab_pin.sym} 800 1000 0 0 {name=l78 lab=vss}
T {degeneration sets the pair gain and its linear range} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MPD L=1.0 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l79 lab=pd}
C {lab_pin.sym} 1180 1000 0 0 {name=l80 lab=pd}
C {lab_pin.sym} 1220 970 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l82 lab=vdd}
T {pair output diode, wide to keep the pair out of triode} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MPO L=1.0 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 1580 1000 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 1620 970 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1620 1000 0 1 {name=l86 lab=vdd}
T {twice the diode, 170 uA of the vbn current at vctrl 0.85 V, tt} 1660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPDOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l87 lab=pd}
C {lab_pin.sym} 1980 1000 0 0 {name=l88 lab=en}
C {lab_pin.sym} 2020 970 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l90 lab=vdd}
T {defines the diode while disabled} 2060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RM1 W=0.35 L=63.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 0 1330 0 0 {name=l92 lab=vmid}
C {lab_pin.sym} -20 1300 0 0 {name=l93 lab=vss}
T {divider top, puts vmid at the window centre} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=RM2 W=0.35 L=57.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1270 0 0 {name=l94 lab=vmid}
C {lab_pin.sym} 400 1330 0 0 {name=l95 lab=vmidb}
C {lab_pin.sym} 380 1300 0 0 {name=l96 lab=vss}
T {divider bottom, long for a low divider current} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MMID L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l97 lab=vmidb}
C {lab_pin.sym} 780 1300 0 0 {name=l98 lab=en}
C {lab_pin.sym} 820 1330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l100 lab=vss}
T {opens the divider while disabled} 860 1340 0 0 0.2 0.2 {}
T {ring bias outputs} 1200 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MND L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l101 lab=vbn}
C {lab_pin.sym} 1180 1800 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1220 1830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l104 lab=vss}
T {vbn diode, about a tenth of a ring starve device} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l105 lab=vbn}
C {lab_pin.sym} 1580 1800 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 1620 1830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l108 lab=vss}
T {holds vbn low while disabled} 1660 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1600 0 0 {name=MPSR L=0.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l109 lab=r1}
C {lab_pin.sym} 1980 1600 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 2020 1570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 1600 0 1 {name=l112 lab=vdd}
T {replica pull-up starve, 1/26 of a ring half-stage (2 x 64 um), so the ring pull-up slightly leads} 2060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MPR L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 1980 1800 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2020 1770 0 1 {name=l115 lab=r1}
C {lab_pin.sym} 2020 1800 0 1 {name=l116 lab=vdd}
T {replica inverter pfet, held on, wider than scale so the starves set the current} 2060 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=MNR L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 1980 2000 0 0 {name=l118 lab=en}
C {lab_pin.sym} 2020 2030 0 1 {name=l119 lab=r3}
C {lab_pin.sym} 2020 2000 0 1 {name=l120 lab=vss}
T {replica inverter nfet, wider than scale, opens the replica while disabled} 2060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=MNSR L=0.5 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l121 lab=r3}
C {lab_pin.sym} 1980 2200 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 2020 2230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2020 2200 0 1 {name=l124 lab=vss}
T {replica pull-down starve, 1/19 of a ring starve} 2060 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MPOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 1 {name=l125 lab=vbp}
C {lab_pin.sym} 2380 1800 0 0 {name=l126 lab=en}
C {lab_pin.sym} 2420 1770 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2420 1800 0 1 {name=l128 lab=vdd}
T {holds vbp high while disabled} 2460 1840 0 0 0.2 0.2 {}
C {capa.sym} 2800 -100 0 0 {name=Cw_nb m=1 value=3f}
C {lab_pin.sym} 2800 -130 0 0 {name=l129 lab=nb}
C {lab_pin.sym} 2800 -70 0 0 {name=l130 lab=vss}
T {wire estimate} 2840 -60 0 0 0.2 0.2 {}
C {capa.sym} 2950 -100 0 0 {name=Cw_pb m=1 value=3f}
C {lab_pin.sym} 2950 -130 0 0 {name=l131 lab=pb}
C {lab_pin.sym} 2950 -70 0 0 {name=l132 lab=vss}
T {wire estimate} 2990 -60 0 0 0.2 0.2 {}
C {capa.sym} 3100 -100 0 0 {name=Cw_ns m=1 value=3f}
C {lab_pin.sym} 3100 -130 0 0 {name=l133 lab=ns}
C {lab_pin.sym} 3100 -70 0 0 {name=l134 lab=vss}
T {wire estimate} 3140 -60 0 0 0.2 0.2 {}
C {capa.sym} 3250 -100 0 0 {name=Cw_sx m=1 value=3f}
C {lab_pin.sym} 3250 -130 0 0 {name=l135 lab=sx}
C {lab_pin.sym} 3250 -70 0 0 {name=l136 lab=vss}
T {wire estimate} 3290 -60 0 0 0.2 0.2 {}
C {capa.sym} 3400 -100 0 0 {name=Cw_sa m=1 value=3f}
C {lab_pin.sym} 3400 -130 0 0 {name=l137 lab=sa}
C {lab_pin.sym} 3400 -70 0 0 {name=l138 lab=vss}
T {wire estimate} 3440 -60 0 0 0.2 0.2 {}
C {capa.sym} 3550 -100 0 0 {name=Cw_sb m=1 value=3f}
C {lab_pin.sym} 3550 -130 0 0 {name=l139 lab=sb}
C {lab_pin.sym} 3550 -70 0 0 {name=l140 lab=vss}
T {wire estimate} 3590 -60 0 0 0.2 0.2 {}
C {capa.sym} 3700 -100 0 0 {name=Cw_pd m=1 value=3f}
C {lab_pin.sym} 3700 -130 0 0 {name=l141 lab=pd}
C {lab_pin.sym} 3700 -70 0 0 {name=l142 lab=vss}
T {wire estimate} 3740 -60 0 0 0.2 0.2 {}
C {capa.sym} 2800 200 0 0 {name=Cw_vmid m=1 value=3f}
C {lab_pin.sym} 2800 170 0 0 {name=l143 lab=vmid}
C {lab_pin.sym} 2800 230 0 0 {name=l144 lab=vss}
T {wire estimate} 2840 240 0 0 0.2 0.2 {}
C {capa.sym} 2950 200 0 0 {name=Cw_vmidb m=1 value=3f}
C {lab_pin.sym} 2950 170 0 0 {name=l145 lab=vmidb}
C {lab_pin.sym} 2950 230 0 0 {name=l146 lab=vss}
T {wire estimate} 2990 240 0 0 0.2 0.2 {}
C {capa.sym} 3100 200 0 0 {name=Cw_enb m=1 value=3f}
C {lab_pin.sym} 3100 170 0 0 {name=l147 lab=enb}
C {lab_pin.sym} 3100 230 0 0 {name=l148 lab=vss}
T {wire estimate} 3140 240 0 0 0.2 0.2 {}
C {capa.sym} 3250 200 0 0 {name=Cw_r1 m=1 value=3f}
C {lab_pin.sym} 3250 170 0 0 {name=l149 lab=r1}
C {lab_pin.sym} 3250 230 0 0 {name=l150 lab=vss}
T {wire estimate} 3290 240 0 0 0.2 0.2 {}
C {capa.sym} 3400 200 0 0 {name=Cw_r3 m=1 value=3f}
C {lab_pin.sym} 3400 170 0 0 {name=l151 lab=r3}
C {lab_pin.sym} 3400 230 0 0 {name=l152 lab=vss}
T {wire estimate} 3440 240 0 0 0.2 0.2 {}
C {capa.sym} 3550 200 0 0 {name=Cw_vbn m=1 value=3f}
C {lab_pin.sym} 3550 170 0 0 {name=l153 lab=vbn}
C {lab_pin.sym} 3550 230 0 0 {name=l154 lab=vss}
T {wire estimate} 3590 240 0 0 0.2 0.2 {}
C {capa.sym} 3700 200 0 0 {name=Cw_vbp m=1 value=3f}
C {lab_pin.sym} 3700 170 0 0 {name=l155 lab=vbp}
C {lab_pin.sym} 3700 230 0 0 {name=l156 lab=vss}
T {wire estimate} 3740 240 0 0 0.2 0.2 {}
N 20 -130 420 -130 {}
N 20 -70 20 120 {}
N 420 -70 420 120 {}
