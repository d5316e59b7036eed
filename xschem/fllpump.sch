v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Frequency-locked loop pump} -400 -520 0 0 0.6 0.6 {}
T {enable and switch drive} -60 -300 0 0 0.4 0.4 {}
T {reference} -200 -20 0 0 0.4 0.4 {}
T {sink bias} 260 -20 0 0 0.4 0.4 {}
T {source, switches and sink} 660 -20 0 0 0.4 0.4 {}
T {nudge leg} 1080 -20 0 0 0.4 0.4 {}
T {estimated wire loads} -200 700 0 0 0.4 0.4 {}
T {Off state: the mirror gates go to the rails and the node between each mirror and its switch
goes to the far rail, so every switch on vctrl sees a negative gate-source voltage and only
its drain junction leaks onto vctrl (about 1 pA at 105 C).} 660 560 0 0 0.25 0.25 {}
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
N 720 130 720 160 {lab=ps}
N 880 130 880 160 {lab=ps}
N 720 160 800 160 {lab=ps}
N 800 160 880 160 {lab=ps}
N 800 160 800 210 {lab=ps}
N 880 160 1020 160 {lab=ps}
N 1020 160 1020 210 {lab=ps}
N 800 270 800 300 {lab=vctrl}
N 800 300 800 340 {lab=vctrl}
N 800 300 1120 300 {lab=vctrl}
N 1120 300 1240 300 {lab=vctrl}
N 800 400 800 420 {lab=ns}
N 800 420 800 440 {lab=ns}
N 800 420 1020 420 {lab=ns}
N 1120 130 1120 160 {lab=pg}
N 1120 160 1120 190 {lab=pg}
N 1120 160 1280 160 {lab=pg}
N 1120 250 1120 300 {lab=vctrl}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=up}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=nudge}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=vctrl}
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
T {diode, L 1 like the source mirror} -60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 100 0 0 {name=Mpoff L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 100 0 0 {name=l16 lab=on}
C {lab_pin.sym} -140 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -140 100 0 1 {name=l18 lab=vdd}
T {minimum, parks pbias at vdd} -240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 210 0 0 {name=Rref W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 60 130 0 1 {name=l79 lab=pbias}
C {lab_pin.sym} 500 200 0 1 {name=l80 lab=nbias}
C {lab_pin.sym} 1020 160 0 1 {name=l81 lab=ps}
C {lab_pin.sym} 1020 420 0 1 {name=l82 lab=ns}
C {lab_pin.sym} 1280 160 0 1 {name=l83 lab=pg}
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
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mbnd L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l27 lab=vss}
T {nfet diode, L 1 like the sink} 260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=Mnoff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=onb}
C {lab_pin.sym} 460 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=l30 lab=vss}
T {minimum, parks nbias at vss} 400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=Mps1 L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 720 70 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 100 0 0 {name=Mps2 L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 100 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 880 70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 880 100 0 1 {name=l36 lab=vdd}
T {source, eight diodes in two halves: 95 uA at tt;
wide so it stays saturated at vctrl 1.2 V (1 % change over the window)} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=Mpsw L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 240 0 0 {name=l37 lab=upgb}
C {lab_pin.sym} 800 240 0 1 {name=l38 lab=vdd}
T {up switch, 0.35 V drop at 95 uA, within the source's headroom} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=Mpsoff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 240 0 0 {name=l39 lab=onb}
C {lab_pin.sym} 1020 270 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l41 lab=vss}
T {minimum, ps to vss when off} 940 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 370 0 0 {name=Mnsw L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 370 0 0 {name=l42 lab=dng}
C {lab_pin.sym} 800 370 0 1 {name=l43 lab=vss}
T {dn switch, 0.12 V drop at 95 uA} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 470 0 0 {name=Mns L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 470 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 800 500 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 800 470 0 1 {name=l46 lab=vss}
T {sink, eight nfet diodes, dn within 1 % of up at 0.76 V} 560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 390 0 0 {name=Mnsoff L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 390 0 0 {name=l47 lab=on}
C {lab_pin.sym} 1020 360 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1020 390 0 1 {name=l49 lab=vdd}
T {minimum, ns to vdd when off} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=Mpg L=5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1120 70 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l52 lab=vdd}
T {L 5: about 150 nA at tt from the reference} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 220 0 0 {name=Mpgsw L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 220 0 0 {name=l53 lab=nudgeb}
C {lab_pin.sym} 1120 220 0 1 {name=l54 lab=vdd}
T {minimum nudge switch} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 190 0 0 {name=Mpgoff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 190 0 0 {name=l55 lab=nudgeb}
C {lab_pin.sym} 1280 220 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1280 190 0 1 {name=l57 lab=vss}
T {minimum, pg to vss when off} 1300 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 300 0 1 {name=l58 lab=vctrl}
C {capa.sym} -160 820 0 0 {name=Cw_vctrl m=1 value=5f}
C {lab_pin.sym} -160 790 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} -160 850 0 0 {name=l60 lab=vss}
C {capa.sym} -40 820 0 0 {name=Cw_pbias m=1 value=5f}
C {lab_pin.sym} -40 790 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} -40 850 0 0 {name=l62 lab=vss}
C {capa.sym} 80 820 0 0 {name=Cw_nbias m=1 value=3f}
C {lab_pin.sym} 80 790 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 80 850 0 0 {name=l64 lab=vss}
C {capa.sym} 200 820 0 0 {name=Cw_ps m=1 value=3f}
C {lab_pin.sym} 200 790 0 0 {name=l65 lab=ps}
C {lab_pin.sym} 200 850 0 0 {name=l66 lab=vss}
C {capa.sym} 320 820 0 0 {name=Cw_ns m=1 value=3f}
C {lab_pin.sym} 320 790 0 0 {name=l67 lab=ns}
C {lab_pin.sym} 320 850 0 0 {name=l68 lab=vss}
C {capa.sym} 440 820 0 0 {name=Cw_pg m=1 value=2f}
C {lab_pin.sym} 440 790 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 440 850 0 0 {name=l70 lab=vss}
C {capa.sym} 560 820 0 0 {name=Cw_upgb m=1 value=2f}
C {lab_pin.sym} 560 790 0 0 {name=l71 lab=upgb}
C {lab_pin.sym} 560 850 0 0 {name=l72 lab=vss}
C {capa.sym} 680 820 0 0 {name=Cw_dng m=1 value=2f}
C {lab_pin.sym} 680 790 0 0 {name=l73 lab=dng}
C {lab_pin.sym} 680 850 0 0 {name=l74 lab=vss}
C {capa.sym} 800 820 0 0 {name=Cw_on m=1 value=3f}
C {lab_pin.sym} 800 790 0 0 {name=l75 lab=on}
C {lab_pin.sym} 800 850 0 0 {name=l76 lab=vss}
C {capa.sym} 920 820 0 0 {name=Cw_onb m=1 value=3f}
C {lab_pin.sym} 920 790 0 0 {name=l77 lab=onb}
C {lab_pin.sym} 920 850 0 0 {name=l78 lab=vss}
T {wire estimates, a few fF of routing each} -200 880 0 0 0.2 0.2 {}
