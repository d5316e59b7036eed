v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Frequency-locked loop pump} -400 -620 0 0 0.6 0.6 {}
T {current code decode} -60 -520 0 0 0.4 0.4 {}
T {enable and switch drive} -60 -300 0 0 0.4 0.4 {}
T {reference} -200 -20 0 0 0.4 0.4 {}
T {sink bias} 260 -20 0 0 0.4 0.4 {}
T {source legs, code switches and up switch} 660 -20 0 0 0.4 0.4 {}
T {dn switch, code switches and sink legs} 660 360 0 0 0.4 0.4 {}
T {nudge leg} 1340 -20 0 0 0.4 0.4 {}
T {estimated wire loads} -200 860 0 0 0.4 0.4 {}
T {Currents in unit fingers of 3 uA at tt (W 4, L 1): code 0 takes the base leg alone (8), code 1 adds leg 1 (12),
code 2 legs 1 and 2 (18), code 3 all three (26): 24, 36, 54 and 78 uA, steps of 1.44 to 1.5,
so that some code puts the FLL's damping within 0.7 to 1.5 for Kvco/N over 13:1.
Off state: the mirror gates go to the rails and the node between each mirror and its switch
goes to the far rail, so every switch on vctrl sees a negative gate-source voltage and only
its drain junction leaks onto vctrl. The code switches sit between the legs and that node,
away from vctrl, so the code adds no junction to vctrl.} 660 760 0 0 0.25 0.25 {}
N -60 -220 -100 -220 {lab=en}
N -60 -180 -100 -180 {lab=nudge}
N 60 -200 100 -200 {lab=onb}
N 100 -200 140 -200 {lab=onb}
N 220 -200 260 -200 {lab=on}
N 360 -220 320 -220 {lab=up}
N 360 -180 320 -180 {lab=en}
N 480 -200 520 -200 {lab=upgb}
N 600 -220 560 -220 {lab=dn}
N 600 -180 560 -180 {lab=en}
N 720 -200 760 -200 {lab=dngb}
N 760 -200 800 -200 {lab=dngb}
N 880 -200 920 -200 {lab=dng}
N 1000 -200 960 -200 {lab=nudge}
N 1080 -200 1120 -200 {lab=nudgeb}
N -20 100 -20 130 {lab=pbias}
N -20 130 20 130 {lab=pbias}
N -140 130 -20 130 {lab=pbias}
N 20 130 20 180 {lab=pbias}
N 20 130 60 130 {lab=pbias}
N 20 240 20 270 {lab=rbot}
N 320 130 320 200 {lab=nbias}
N 320 200 320 270 {lab=nbias}
N 280 300 280 200 {lab=nbias}
N 280 200 320 200 {lab=nbias}
N 320 200 460 200 {lab=nbias}
N 460 200 460 270 {lab=nbias}
N 460 200 500 200 {lab=nbias}
C {iopin.sym} -400 -540 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=fcode0}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=fcode1}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=up}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=dn}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=nudge}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=vctrl}
C {sky130_stdcells/nor2_1.sym} 0 -420 0 0 {name=xsel1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -440 0 0 {name=l84 lab=fcode0}
C {lab_pin.sym} -60 -400 0 0 {name=l85 lab=fcode1}
C {lab_pin.sym} 60 -420 0 1 {name=l86 lab=sel1b}
T {leg 1 off only at code 0} -60 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 180 -420 0 0 {name=xsel1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 -420 0 0 {name=l87 lab=sel1b}
C {lab_pin.sym} 220 -420 0 1 {name=l88 lab=sel1}
C {sky130_stdcells/nand2_1.sym} 420 -420 0 0 {name=xsel3b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 -440 0 0 {name=l89 lab=fcode0}
C {lab_pin.sym} 360 -400 0 0 {name=l90 lab=fcode1}
C {lab_pin.sym} 480 -420 0 1 {name=l91 lab=sel3b}
T {leg 3 on only at code 3} 360 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 -420 0 0 {name=xsel3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -420 0 0 {name=l92 lab=sel3b}
C {lab_pin.sym} 640 -420 0 1 {name=l93 lab=sel3}
C {sky130_stdcells/inv_1.sym} 840 -420 0 0 {name=xsel2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 800 -420 0 0 {name=l94 lab=fcode1}
C {lab_pin.sym} 880 -420 0 1 {name=l95 lab=sel2b}
T {leg 2 on at codes 2 and 3} 800 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1020 -420 0 0 {name=xsel2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 -420 0 0 {name=l96 lab=sel2b}
C {lab_pin.sym} 1060 -420 0 1 {name=l97 lab=sel2}
C {sky130_stdcells/nor2_1.sym} 0 -200 0 0 {name=xonb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -100 -220 0 0 {name=l1 lab=en}
C {lab_pin.sym} -100 -180 0 0 {name=l2 lab=nudge}
C {sky130_stdcells/inv_1.sym} 180 -200 0 0 {name=xon VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -200 0 1 {name=l3 lab=on}
C {lab_pin.sym} 100 -200 3 0 {name=l4 lab=onb}
T {reference on while en or nudge} -60 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 420 -200 0 0 {name=xupg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 320 -220 0 0 {name=l5 lab=up}
C {lab_pin.sym} 320 -180 0 0 {name=l6 lab=en}
C {lab_pin.sym} 520 -200 0 1 {name=l7 lab=upgb}
T {source switch only when enabled} 320 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 660 -200 0 0 {name=xdng VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -220 0 0 {name=l8 lab=dn}
C {lab_pin.sym} 560 -180 0 0 {name=l9 lab=en}
C {sky130_stdcells/inv_1.sym} 840 -200 0 0 {name=xdni VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 920 -200 0 1 {name=l10 lab=dng}
C {lab_pin.sym} 760 -200 3 0 {name=l11 lab=dngb}
T {sink switch only when enabled} 560 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 -200 0 0 {name=xnub VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 -200 0 0 {name=l12 lab=nudge}
C {lab_pin.sym} 1120 -200 0 1 {name=l13 lab=nudgeb}
T {nudge switch drive, whatever en} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mbpd L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l15 lab=vdd}
T {diode, four unit fingers, 12 uA} -60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 100 0 0 {name=Mpoff L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 100 0 0 {name=l16 lab=on}
C {lab_pin.sym} -140 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -140 100 0 1 {name=l18 lab=vdd}
T {minimum, parks pbias at vdd} -240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 210 0 0 {name=Rref W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 60 130 0 1 {name=l79 lab=pbias}
C {lab_pin.sym} 500 200 0 1 {name=l80 lab=nbias}
T {about 56 kOhm: 12 uA from vdd less one VSG} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mren L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=on}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vss}
T {switch, drop small against the resistor} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=Mbpn L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 320 70 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l25 lab=vdd}
T {copy of the diode, feeds the nfet diode} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mbnd L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l27 lab=vss}
T {nfet diode, four unit fingers like the sink legs} 260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=Mnoff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=onb}
C {lab_pin.sym} 460 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=l30 lab=vss}
T {minimum, parks nbias at vss} 400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=Mps0 L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 720 70 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 130 0 1 {name=l98 lab=ps}
T {base leg, eight unit fingers: 24 uA at code 0} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 100 0 0 {name=Mps1 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 100 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 880 70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 880 100 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 880 130 0 1 {name=l99 lab=pl1}
T {leg 1, four fingers: 36 uA at code 1} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=Mps2 L=1 W=24 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l100 lab=pbias}
C {lab_pin.sym} 1040 70 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1040 100 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1040 130 0 1 {name=l103 lab=pl2}
T {leg 2, six fingers: 54 uA at code 2} 980 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=Mps3 L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 100 0 0 {name=l104 lab=pbias}
C {lab_pin.sym} 1200 70 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1200 100 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1200 130 0 1 {name=l107 lab=pl3}
T {leg 3, eight fingers: 78 uA at code 3} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 220 0 0 {name=Mpc1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 220 0 0 {name=l108 lab=sel1b}
C {lab_pin.sym} 880 190 0 1 {name=l109 lab=pl1}
C {lab_pin.sym} 880 220 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 880 250 0 1 {name=l111 lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 1020 220 0 0 {name=Mpc2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l112 lab=sel2b}
C {lab_pin.sym} 1040 190 0 1 {name=l113 lab=pl2}
C {lab_pin.sym} 1040 220 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1040 250 0 1 {name=l115 lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 1180 220 0 0 {name=Mpc3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 220 0 0 {name=l116 lab=sel3b}
C {lab_pin.sym} 1200 190 0 1 {name=l117 lab=pl3}
C {lab_pin.sym} 1200 220 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1200 250 0 1 {name=l119 lab=ps}
T {code switches, about 35 mV at 24 uA, so a leg's mirror keeps 0.24 V over its saturation voltage at ss and vctrl 1.2 V} 840 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=Mpsoff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 220 0 0 {name=l39 lab=onb}
C {lab_pin.sym} 580 190 0 1 {name=l120 lab=ps}
C {lab_pin.sym} 580 250 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 580 220 0 1 {name=l41 lab=vss}
T {minimum, ps to vss when off} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mpsw L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l37 lab=upgb}
C {lab_pin.sym} 720 270 0 1 {name=l121 lab=ps}
C {lab_pin.sym} 720 300 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 720 330 0 1 {name=l58 lab=vctrl}
T {up switch, 55 to 85 mV at code 3, the one source junction on vctrl} 500 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=Mnsw L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 440 0 0 {name=l42 lab=dng}
C {lab_pin.sym} 720 410 0 1 {name=l122 lab=vctrl}
C {lab_pin.sym} 720 440 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 470 0 1 {name=l123 lab=ns}
T {dn switch, 30 to 70 mV at code 3, the one sink junction on vctrl} 500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 560 0 0 {name=Mnsoff L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 560 0 0 {name=l47 lab=on}
C {lab_pin.sym} 580 530 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 580 560 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 580 590 0 1 {name=l124 lab=ns}
T {minimum, ns to vdd when off} 480 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 540 0 0 {name=Mnc1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 540 0 0 {name=l125 lab=sel1}
C {lab_pin.sym} 880 510 0 1 {name=l126 lab=ns}
C {lab_pin.sym} 880 540 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 880 570 0 1 {name=l128 lab=nl1}
C {sky130_fd_pr/nfet_01v8.sym} 1020 540 0 0 {name=Mnc2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 540 0 0 {name=l129 lab=sel2}
C {lab_pin.sym} 1040 510 0 1 {name=l130 lab=ns}
C {lab_pin.sym} 1040 540 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1040 570 0 1 {name=l132 lab=nl2}
C {sky130_fd_pr/nfet_01v8.sym} 1180 540 0 0 {name=Mnc3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 540 0 0 {name=l133 lab=sel3}
C {lab_pin.sym} 1200 510 0 1 {name=l134 lab=ns}
C {lab_pin.sym} 1200 540 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1200 570 0 1 {name=l136 lab=nl3}
T {code switches, under 20 mV at 24 uA} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 680 0 0 {name=Mns0 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 680 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 720 650 0 1 {name=l137 lab=ns}
C {lab_pin.sym} 720 680 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 720 710 0 1 {name=l45 lab=vss}
T {base sink, eight unit fingers} 640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 680 0 0 {name=Mns1 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 680 0 0 {name=l138 lab=nbias}
C {lab_pin.sym} 880 650 0 1 {name=l139 lab=nl1}
C {lab_pin.sym} 880 680 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 880 710 0 1 {name=l141 lab=vss}
T {sink leg 1, four fingers} 820 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 680 0 0 {name=Mns2 L=1 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 680 0 0 {name=l142 lab=nbias}
C {lab_pin.sym} 1040 650 0 1 {name=l143 lab=nl2}
C {lab_pin.sym} 1040 680 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1040 710 0 1 {name=l145 lab=vss}
T {sink leg 2, six fingers} 980 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 680 0 0 {name=Mns3 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 680 0 0 {name=l146 lab=nbias}
C {lab_pin.sym} 1200 650 0 1 {name=l147 lab=nl3}
C {lab_pin.sym} 1200 680 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1200 710 0 1 {name=l149 lab=vss}
T {sink leg 3, eight fingers} 1140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 100 0 0 {name=Mpg L=5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 100 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1380 70 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1380 100 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1380 130 0 1 {name=l83 lab=pg}
T {L 5: about 150 nA at tt from the reference} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 220 0 0 {name=Mpgsw L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 220 0 0 {name=l53 lab=nudgeb}
C {lab_pin.sym} 1380 190 0 1 {name=l150 lab=pg}
C {lab_pin.sym} 1380 220 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1380 250 0 1 {name=l151 lab=vctrl}
T {minimum nudge switch} 1400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 220 0 0 {name=Mpgoff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l55 lab=nudgeb}
C {lab_pin.sym} 1540 190 0 1 {name=l152 lab=pg}
C {lab_pin.sym} 1540 250 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1540 220 0 1 {name=l57 lab=vss}
T {minimum, pg to vss when off} 1560 160 0 0 0.2 0.2 {}
C {capa.sym} -160 960 0 0 {name=Cw_vctrl m=1 value=5f}
C {lab_pin.sym} -160 930 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} -160 990 0 0 {name=l60 lab=vss}
C {capa.sym} -40 960 0 0 {name=Cw_pbias m=1 value=6f}
C {lab_pin.sym} -40 930 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} -40 990 0 0 {name=l62 lab=vss}
C {capa.sym} 80 960 0 0 {name=Cw_nbias m=1 value=4f}
C {lab_pin.sym} 80 930 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 80 990 0 0 {name=l64 lab=vss}
C {capa.sym} 200 960 0 0 {name=Cw_ps m=1 value=4f}
C {lab_pin.sym} 200 930 0 0 {name=l65 lab=ps}
C {lab_pin.sym} 200 990 0 0 {name=l66 lab=vss}
C {capa.sym} 320 960 0 0 {name=Cw_ns m=1 value=4f}
C {lab_pin.sym} 320 930 0 0 {name=l67 lab=ns}
C {lab_pin.sym} 320 990 0 0 {name=l68 lab=vss}
C {capa.sym} 440 960 0 0 {name=Cw_pg m=1 value=2f}
C {lab_pin.sym} 440 930 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 440 990 0 0 {name=l70 lab=vss}
C {capa.sym} 560 960 0 0 {name=Cw_upgb m=1 value=2f}
C {lab_pin.sym} 560 930 0 0 {name=l71 lab=upgb}
C {lab_pin.sym} 560 990 0 0 {name=l72 lab=vss}
C {capa.sym} 680 960 0 0 {name=Cw_dng m=1 value=2f}
C {lab_pin.sym} 680 930 0 0 {name=l73 lab=dng}
C {lab_pin.sym} 680 990 0 0 {name=l74 lab=vss}
C {capa.sym} 800 960 0 0 {name=Cw_on m=1 value=3f}
C {lab_pin.sym} 800 930 0 0 {name=l75 lab=on}
C {lab_pin.sym} 800 990 0 0 {name=l76 lab=vss}
C {capa.sym} 920 960 0 0 {name=Cw_onb m=1 value=3f}
C {lab_pin.sym} 920 930 0 0 {name=l77 lab=onb}
C {lab_pin.sym} 920 990 0 0 {name=l78 lab=vss}
C {capa.sym} 1040 960 0 0 {name=Cw_pl1 m=1 value=1f}
C {lab_pin.sym} 1040 930 0 0 {name=l153 lab=pl1}
C {lab_pin.sym} 1040 990 0 0 {name=l154 lab=vss}
C {capa.sym} 1160 960 0 0 {name=Cw_pl2 m=1 value=1f}
C {lab_pin.sym} 1160 930 0 0 {name=l155 lab=pl2}
C {lab_pin.sym} 1160 990 0 0 {name=l156 lab=vss}
C {capa.sym} 1280 960 0 0 {name=Cw_pl3 m=1 value=1f}
C {lab_pin.sym} 1280 930 0 0 {name=l157 lab=pl3}
C {lab_pin.sym} 1280 990 0 0 {name=l158 lab=vss}
C {capa.sym} 1400 960 0 0 {name=Cw_nl1 m=1 value=1f}
C {lab_pin.sym} 1400 930 0 0 {name=l159 lab=nl1}
C {lab_pin.sym} 1400 990 0 0 {name=l160 lab=vss}
C {capa.sym} 1520 960 0 0 {name=Cw_nl2 m=1 value=1f}
C {lab_pin.sym} 1520 930 0 0 {name=l161 lab=nl2}
C {lab_pin.sym} 1520 990 0 0 {name=l162 lab=vss}
C {capa.sym} 1640 960 0 0 {name=Cw_nl3 m=1 value=1f}
C {lab_pin.sym} 1640 930 0 0 {name=l163 lab=nl3}
C {lab_pin.sym} 1640 990 0 0 {name=l164 lab=vss}
C {capa.sym} 1760 960 0 0 {name=Cw_sel1b m=1 value=2f}
C {lab_pin.sym} 1760 930 0 0 {name=l165 lab=sel1b}
C {lab_pin.sym} 1760 990 0 0 {name=l166 lab=vss}
C {capa.sym} 1880 960 0 0 {name=Cw_sel1 m=1 value=2f}
C {lab_pin.sym} 1880 930 0 0 {name=l167 lab=sel1}
C {lab_pin.sym} 1880 990 0 0 {name=l168 lab=vss}
C {capa.sym} 2000 960 0 0 {name=Cw_sel2b m=1 value=2f}
C {lab_pin.sym} 2000 930 0 0 {name=l169 lab=sel2b}
C {lab_pin.sym} 2000 990 0 0 {name=l170 lab=vss}
C {capa.sym} 2120 960 0 0 {name=Cw_sel2 m=1 value=2f}
C {lab_pin.sym} 2120 930 0 0 {name=l171 lab=sel2}
C {lab_pin.sym} 2120 990 0 0 {name=l172 lab=vss}
C {capa.sym} 2240 960 0 0 {name=Cw_sel3b m=1 value=2f}
C {lab_pin.sym} 2240 930 0 0 {name=l173 lab=sel3b}
C {lab_pin.sym} 2240 990 0 0 {name=l174 lab=vss}
C {capa.sym} 2360 960 0 0 {name=Cw_sel3 m=1 value=2f}
C {lab_pin.sym} 2360 930 0 0 {name=l175 lab=sel3}
C {lab_pin.sym} 2360 990 0 0 {name=l176 lab=vss}
T {wire estimates, a few fF of routing each; the legs and code switches sit side by side} -200 1020 0 0 0.2 0.2 {}
