v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector sampler} -400 -520 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=samp}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=sampb}
C {opin.sym} -400 -120 0 0 {name=p8 lab=holdp}
C {opin.sym} -400 -80 0 0 {name=p9 lab=holdn}
T {tap receivers} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mrxpn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=rp}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l4 lab=vss}
T {standard tap receiver, the ring load} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=Mrxpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l5 lab=rp}
C {lab_pin.sym} 400 260 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 440 230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 260 0 1 {name=l8 lab=vdd}
T {standard tap receiver, the ring load} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=Mrxnn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l9 lab=rn}
C {lab_pin.sym} 820 260 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 860 290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l12 lab=vss}
T {standard tap receiver, the ring load} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=Mrxnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l13 lab=rn}
C {lab_pin.sym} 1240 260 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1280 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 260 0 1 {name=l16 lab=vdd}
T {standard tap receiver, the ring load} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=Mbfp1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l17 lab=bp1}
C {lab_pin.sym} 1660 260 0 0 {name=l18 lab=rp}
C {lab_pin.sym} 1700 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l20 lab=vss}
T {three stages match the gates of the reference path} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mbfp1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=bp1}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=rp}
C {lab_pin.sym} 20 490 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=vdd}
T {three stages match the gates of the reference path} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=Mbfp2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l25 lab=bp2}
C {lab_pin.sym} 400 520 0 0 {name=l26 lab=bp1}
C {lab_pin.sym} 440 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 520 0 1 {name=l28 lab=vss}
T {three stages match the gates of the reference path} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=Mbfp2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l29 lab=bp2}
C {lab_pin.sym} 820 520 0 0 {name=l30 lab=bp1}
C {lab_pin.sym} 860 490 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 860 520 0 1 {name=l32 lab=vdd}
T {three stages match the gates of the reference path} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=Mbfp3n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l33 lab=bp}
C {lab_pin.sym} 1240 520 0 0 {name=l34 lab=bp2}
C {lab_pin.sym} 1280 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1280 520 0 1 {name=l36 lab=vss}
T {three stages match the gates of the reference path} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=Mbfp3p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l37 lab=bp}
C {lab_pin.sym} 1660 520 0 0 {name=l38 lab=bp2}
C {lab_pin.sym} 1700 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1700 520 0 1 {name=l40 lab=vdd}
T {three stages match the gates of the reference path} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mbfn1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=bn1}
C {lab_pin.sym} -20 780 0 0 {name=l42 lab=rn}
C {lab_pin.sym} 20 810 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=vss}
T {three stages match the gates of the reference path} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=Mbfn1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l45 lab=bn1}
C {lab_pin.sym} 400 780 0 0 {name=l46 lab=rn}
C {lab_pin.sym} 440 750 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 440 780 0 1 {name=l48 lab=vdd}
T {three stages match the gates of the reference path} 480 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=Mbfn2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l49 lab=bn2}
C {lab_pin.sym} 820 780 0 0 {name=l50 lab=bn1}
C {lab_pin.sym} 860 810 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 860 780 0 1 {name=l52 lab=vss}
T {three stages match the gates of the reference path} 900 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=Mbfn2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l53 lab=bn2}
C {lab_pin.sym} 1240 780 0 0 {name=l54 lab=bn1}
C {lab_pin.sym} 1280 750 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1280 780 0 1 {name=l56 lab=vdd}
T {three stages match the gates of the reference path} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=Mbfn3n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l57 lab=bn}
C {lab_pin.sym} 1660 780 0 0 {name=l58 lab=bn2}
C {lab_pin.sym} 1700 810 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1700 780 0 1 {name=l60 lab=vss}
T {three stages match the gates of the reference path} 1740 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mbfn3p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l61 lab=bn}
C {lab_pin.sym} -20 1040 0 0 {name=l62 lab=bn2}
C {lab_pin.sym} 20 1010 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l64 lab=vdd}
T {three stages match the gates of the reference path} 60 1080 0 0 0.2 0.2 {}
T {enable} 0 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l65 lab=enb}
C {lab_pin.sym} -20 1560 0 0 {name=l66 lab=en}
C {lab_pin.sym} 20 1590 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l68 lab=vss}
T {minimum size, static} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l69 lab=enb}
C {lab_pin.sym} 400 1560 0 0 {name=l70 lab=en}
C {lab_pin.sym} 440 1530 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 440 1560 0 1 {name=l72 lab=vdd}
T {minimum size, static} 480 1600 0 0 0.2 0.2 {}
T {slope reference} 0 1760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=Mref L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l73 lab=pbias}
C {lab_pin.sym} -20 2080 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 20 2050 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l76 lab=vdd}
T {mirror unit, lvt for headroom, long for matching} 60 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2080 0 0 {name=Rbias W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2050 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 420 2110 0 0 {name=l78 lab=rbot}
C {lab_pin.sym} 400 2080 0 0 {name=l79 lab=vss}
T {about 80 kOhm for 13 uA per unit, same material as the pulser and filter resistors} 460 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=Mref_en L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l80 lab=rbot}
C {lab_pin.sym} 820 2080 0 0 {name=l81 lab=en}
C {lab_pin.sym} 860 2110 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 860 2080 0 1 {name=l83 lab=vss}
T {wide so its drop stays small against the resistor} 900 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2080 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 1 {name=l84 lab=pbias}
C {lab_pin.sym} 1240 2080 0 0 {name=l85 lab=en}
C {lab_pin.sym} 1280 2050 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1280 2080 0 1 {name=l87 lab=vdd}
T {holds the mirror off when disabled} 1320 2120 0 0 0.2 0.2 {}
T {slope buffer} 0 2280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=Mtail L=1 W=140 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l88 lab=tail}
C {lab_pin.sym} -20 2600 0 0 {name=l89 lab=pbias}
C {lab_pin.sym} 20 2570 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l91 lab=vdd}
T {28 mirror units, about 380 uA, slope is this current over the node capacitance} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2600 0 0 {name=Mpairp L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2630 0 1 {name=l92 lab=sp}
C {lab_pin.sym} 400 2600 0 0 {name=l93 lab=bp}
C {lab_pin.sym} 440 2570 0 1 {name=l94 lab=tail}
C {lab_pin.sym} 440 2600 0 1 {name=l95 lab=vdd}
T {steering switch, low drop at full tail current} 480 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2600 0 0 {name=Mpairn L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2630 0 1 {name=l96 lab=sn}
C {lab_pin.sym} 820 2600 0 0 {name=l97 lab=bn}
C {lab_pin.sym} 860 2570 0 1 {name=l98 lab=tail}
C {lab_pin.sym} 860 2600 0 1 {name=l99 lab=vdd}
T {steering switch, low drop at full tail current} 900 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 2600 0 0 {name=Rloadp W=1.41 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l100 lab=sp}
C {lab_pin.sym} 1260 2630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1240 2600 0 0 {name=l102 lab=vss}
T {1.8 kOhm: with the hold capacitor and the pump input the node settles with about 0.23 ns (10-90 % in 0.5 ns at tt), inside a 600 MHz half period} 1300 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2600 0 0 {name=Rloadn W=1.41 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l103 lab=sn}
C {lab_pin.sym} 1680 2630 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1660 2600 0 0 {name=l105 lab=vss}
T {1.8 kOhm: with the hold capacitor and the pump input the node settles with about 0.23 ns (10-90 % in 0.5 ns at tt), inside a 600 MHz half period} 1720 2640 0 0 0.2 0.2 {}
T {switch drive gating} 0 2800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=Mgatenn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l106 lab=swn}
C {lab_pin.sym} -20 3120 0 0 {name=l107 lab=en}
C {lab_pin.sym} 20 3150 0 1 {name=l108 lab=samp}
C {lab_pin.sym} 20 3120 0 1 {name=l109 lab=vss}
T {passes samp while enabled} 60 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3120 0 0 {name=Mgatenp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3150 0 1 {name=l110 lab=swn}
C {lab_pin.sym} 400 3120 0 0 {name=l111 lab=enb}
C {lab_pin.sym} 440 3090 0 1 {name=l112 lab=samp}
C {lab_pin.sym} 440 3120 0 1 {name=l113 lab=vdd}
T {passes samp while enabled} 480 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3120 0 0 {name=Mswn_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3090 0 1 {name=l114 lab=swn}
C {lab_pin.sym} 820 3120 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 860 3150 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 860 3120 0 1 {name=l117 lab=vss}
T {opens the switches when disabled} 900 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3120 0 0 {name=Mgatepn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 1 {name=l118 lab=swp}
C {lab_pin.sym} 1240 3120 0 0 {name=l119 lab=en}
C {lab_pin.sym} 1280 3150 0 1 {name=l120 lab=sampb}
C {lab_pin.sym} 1280 3120 0 1 {name=l121 lab=vss}
T {passes sampb while enabled} 1320 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3120 0 0 {name=Mgatepp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3150 0 1 {name=l122 lab=swp}
C {lab_pin.sym} 1660 3120 0 0 {name=l123 lab=enb}
C {lab_pin.sym} 1700 3090 0 1 {name=l124 lab=sampb}
C {lab_pin.sym} 1700 3120 0 1 {name=l125 lab=vdd}
T {passes sampb while enabled} 1740 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=Mswp_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3410 0 1 {name=l126 lab=swp}
C {lab_pin.sym} -20 3380 0 0 {name=l127 lab=en}
C {lab_pin.sym} 20 3350 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 20 3380 0 1 {name=l129 lab=vdd}
T {opens the switches when disabled} 60 3420 0 0 0.2 0.2 {}
T {sampling switches} 0 3580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=Mswpn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l130 lab=holdp}
C {lab_pin.sym} -20 3900 0 0 {name=l131 lab=swn}
C {lab_pin.sym} 20 3930 0 1 {name=l132 lab=sp}
C {lab_pin.sym} 20 3900 0 1 {name=l133 lab=vss}
T {switch, nfet carries the track at the 0.3 V level, 0.25 kOhm at tt} 60 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3900 0 0 {name=Mswpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3930 0 1 {name=l134 lab=holdp}
C {lab_pin.sym} 400 3900 0 0 {name=l135 lab=swp}
C {lab_pin.sym} 440 3870 0 1 {name=l136 lab=sp}
C {lab_pin.sym} 440 3900 0 1 {name=l137 lab=vdd}
T {off over the 0 to 0.6 V hold range (2.8 GOhm at 0.3 V, tt), so it neither conducts nor cancels the nfet's channel charge; it only adds gate overlap of opposite phase} 480 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3900 0 0 {name=Mdumpn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3870 0 1 {name=l138 lab=holdp}
C {lab_pin.sym} 820 3900 0 0 {name=l139 lab=swp}
C {lab_pin.sym} 860 3930 0 1 {name=l140 lab=holdp}
C {lab_pin.sym} 860 3900 0 1 {name=l141 lab=vss}
T {half-size nfet dummy on the opposite phase, takes back the nfet switch channel charge} 900 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3900 0 0 {name=Mdumpp L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3930 0 1 {name=l142 lab=holdp}
C {lab_pin.sym} 1240 3900 0 0 {name=l143 lab=swn}
C {lab_pin.sym} 1280 3870 0 1 {name=l144 lab=holdp}
C {lab_pin.sym} 1280 3900 0 1 {name=l145 lab=vdd}
T {half-size pfet dummy, matches the off pfet switch overlap} 1320 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3900 0 0 {name=Choldp W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 3870 0 0 {name=l146 lab=holdp}
C {lab_pin.sym} 1680 3930 0 0 {name=l147 lab=vss}
T {hold capacitor 100 fF} 1720 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=Mhold_offp L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l148 lab=holdp}
C {lab_pin.sym} -20 4160 0 0 {name=l149 lab=enb}
C {lab_pin.sym} 20 4190 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l151 lab=vss}
T {defines the hold node when disabled, minimum size for low leakage} 60 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4160 0 0 {name=Mswnn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4130 0 1 {name=l152 lab=holdn}
C {lab_pin.sym} 400 4160 0 0 {name=l153 lab=swn}
C {lab_pin.sym} 440 4190 0 1 {name=l154 lab=sn}
C {lab_pin.sym} 440 4160 0 1 {name=l155 lab=vss}
T {switch, nfet carries the track at the 0.3 V level, 0.25 kOhm at tt} 480 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4160 0 0 {name=Mswnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4190 0 1 {name=l156 lab=holdn}
C {lab_pin.sym} 820 4160 0 0 {name=l157 lab=swp}
C {lab_pin.sym} 860 4130 0 1 {name=l158 lab=sn}
C {lab_pin.sym} 860 4160 0 1 {name=l159 lab=vdd}
T {off over the 0 to 0.6 V hold range (2.8 GOhm at 0.3 V, tt), so it neither conducts nor cancels the nfet's channel charge; it only adds gate overlap of opposite phase} 900 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4160 0 0 {name=Mdumnn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4130 0 1 {name=l160 lab=holdn}
C {lab_pin.sym} 1240 4160 0 0 {name=l161 lab=swp}
C {lab_pin.sym} 1280 4190 0 1 {name=l162 lab=holdn}
C {lab_pin.sym} 1280 4160 0 1 {name=l163 lab=vss}
T {half-size nfet dummy on the opposite phase, takes back the nfet switch channel charge} 1320 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 4160 0 0 {name=Mdumnp L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4190 0 1 {name=l164 lab=holdn}
C {lab_pin.sym} 1660 4160 0 0 {name=l165 lab=swn}
C {lab_pin.sym} 1700 4130 0 1 {name=l166 lab=holdn}
C {lab_pin.sym} 1700 4160 0 1 {name=l167 lab=vdd}
T {half-size pfet dummy, matches the off pfet switch overlap} 1740 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4420 0 0 {name=Choldn W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 4390 0 0 {name=l168 lab=holdn}
C {lab_pin.sym} 0 4450 0 0 {name=l169 lab=vss}
T {hold capacitor 100 fF} 40 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4420 0 0 {name=Mhold_offn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4390 0 1 {name=l170 lab=holdn}
C {lab_pin.sym} 400 4420 0 0 {name=l171 lab=enb}
C {lab_pin.sym} 440 4450 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 440 4420 0 1 {name=l173 lab=vss}
T {defines the hold node when disabled, minimum size for low leakage} 480 4460 0 0 0.2 0.2 {}
T {wire loads} 0 4620 0 0 0.4 0.4 {}
C {capa.sym} 0 4940 0 0 {name=Cw_rp m=1 value=2f}
C {lab_pin.sym} 0 4910 0 0 {name=l174 lab=rp}
C {lab_pin.sym} 0 4970 0 0 {name=l175 lab=vss}
T {wire estimate} 40 4980 0 0 0.2 0.2 {}
C {capa.sym} 420 4940 0 0 {name=Cw_rn m=1 value=2f}
C {lab_pin.sym} 420 4910 0 0 {name=l176 lab=rn}
C {lab_pin.sym} 420 4970 0 0 {name=l177 lab=vss}
T {wire estimate} 460 4980 0 0 0.2 0.2 {}
C {capa.sym} 840 4940 0 0 {name=Cw_bp1 m=1 value=2f}
C {lab_pin.sym} 840 4910 0 0 {name=l178 lab=bp1}
C {lab_pin.sym} 840 4970 0 0 {name=l179 lab=vss}
T {wire estimate} 880 4980 0 0 0.2 0.2 {}
C {capa.sym} 1260 4940 0 0 {name=Cw_bn1 m=1 value=2f}
C {lab_pin.sym} 1260 4910 0 0 {name=l180 lab=bn1}
C {lab_pin.sym} 1260 4970 0 0 {name=l181 lab=vss}
T {wire estimate} 1300 4980 0 0 0.2 0.2 {}
C {capa.sym} 1680 4940 0 0 {name=Cw_bp2 m=1 value=2f}
C {lab_pin.sym} 1680 4910 0 0 {name=l182 lab=bp2}
C {lab_pin.sym} 1680 4970 0 0 {name=l183 lab=vss}
T {wire estimate} 1720 4980 0 0 0.2 0.2 {}
C {capa.sym} 0 5200 0 0 {name=Cw_bn2 m=1 value=2f}
C {lab_pin.sym} 0 5170 0 0 {name=l184 lab=bn2}
C {lab_pin.sym} 0 5230 0 0 {name=l185 lab=vss}
T {wire estimate} 40 5240 0 0 0.2 0.2 {}
C {capa.sym} 420 5200 0 0 {name=Cw_bp m=1 value=3f}
C {lab_pin.sym} 420 5170 0 0 {name=l186 lab=bp}
C {lab_pin.sym} 420 5230 0 0 {name=l187 lab=vss}
T {wire estimate} 460 5240 0 0 0.2 0.2 {}
C {capa.sym} 840 5200 0 0 {name=Cw_bn m=1 value=3f}
C {lab_pin.sym} 840 5170 0 0 {name=l188 lab=bn}
C {lab_pin.sym} 840 5230 0 0 {name=l189 lab=vss}
T {wire estimate} 880 5240 0 0 0.2 0.2 {}
C {capa.sym} 1260 5200 0 0 {name=Cw_sp m=1 value=3f}
C {lab_pin.sym} 1260 5170 0 0 {name=l190 lab=sp}
C {lab_pin.sym} 1260 5230 0 0 {name=l191 lab=vss}
T {wire estimate} 1300 5240 0 0 0.2 0.2 {}
C {capa.sym} 1680 5200 0 0 {name=Cw_sn m=1 value=3f}
C {lab_pin.sym} 1680 5170 0 0 {name=l192 lab=sn}
C {lab_pin.sym} 1680 5230 0 0 {name=l193 lab=vss}
T {wire estimate} 1720 5240 0 0 0.2 0.2 {}
C {capa.sym} 0 5460 0 0 {name=Cw_holdp m=1 value=4f}
C {lab_pin.sym} 0 5430 0 0 {name=l194 lab=holdp}
C {lab_pin.sym} 0 5490 0 0 {name=l195 lab=vss}
T {wire estimate} 40 5500 0 0 0.2 0.2 {}
C {capa.sym} 420 5460 0 0 {name=Cw_holdn m=1 value=4f}
C {lab_pin.sym} 420 5430 0 0 {name=l196 lab=holdn}
C {lab_pin.sym} 420 5490 0 0 {name=l197 lab=vss}
T {wire estimate} 460 5500 0 0 0.2 0.2 {}
C {capa.sym} 840 5460 0 0 {name=Cw_tail m=1 value=2f}
C {lab_pin.sym} 840 5430 0 0 {name=l198 lab=tail}
C {lab_pin.sym} 840 5490 0 0 {name=l199 lab=vss}
T {wire estimate} 880 5500 0 0 0.2 0.2 {}
C {capa.sym} 1260 5460 0 0 {name=Cw_swn m=1 value=5f}
C {lab_pin.sym} 1260 5430 0 0 {name=l200 lab=swn}
C {lab_pin.sym} 1260 5490 0 0 {name=l201 lab=vss}
T {wire estimate} 1300 5500 0 0 0.2 0.2 {}
C {capa.sym} 1680 5460 0 0 {name=Cw_swp m=1 value=5f}
C {lab_pin.sym} 1680 5430 0 0 {name=l202 lab=swp}
C {lab_pin.sym} 1680 5490 0 0 {name=l203 lab=vss}
T {wire estimate} 1720 5500 0 0 0.2 0.2 {}
C {capa.sym} 0 5720 0 0 {name=Cw_pbias m=1 value=2f}
C {lab_pin.sym} 0 5690 0 0 {name=l204 lab=pbias}
C {lab_pin.sym} 0 5750 0 0 {name=l205 lab=vss}
T {wire estimate} 40 5760 0 0 0.2 0.2 {}
