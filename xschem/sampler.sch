v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector sampler} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 160 0 0 {name=p5 lab=inn}
C {ipin.sym} -300 200 0 0 {name=p6 lab=samp}
C {ipin.sym} -300 240 0 0 {name=p7 lab=sampb}
C {opin.sym} -300 280 0 0 {name=p8 lab=holdp}
C {opin.sym} -300 320 0 0 {name=p9 lab=holdn}
T {tap receivers} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=Mrxpn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l1 sig_type=std_logic lab=rp}
C {lab_pin.sym} 640 200 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 680 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {standard tap receiver, the ring load} 720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 200 0 0 {name=Mrxpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1240 230 0 1 {name=l7 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1240 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {standard tap receiver, the ring load} 1280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 200 0 0 {name=Mrxnn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l9 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1760 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1800 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {standard tap receiver, the ring load} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=Mrxnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 200 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2360 230 0 1 {name=l15 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2360 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {standard tap receiver, the ring load} 2400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=Mbfp1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l17 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 2880 200 0 0 {name=l18 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2920 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {three stages match the gates of the reference path} 2960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=Mbfp1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 460 0 0 {name=l22 sig_type=std_logic lab=rp}
C {lab_pin.sym} 120 490 0 1 {name=l23 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 120 460 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {three stages match the gates of the reference path} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 460 0 0 {name=Mbfp2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 430 0 1 {name=l25 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 640 460 0 0 {name=l26 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 680 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 460 0 1 {name=l28 sig_type=std_logic lab=vss}
T {three stages match the gates of the reference path} 720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 460 0 0 {name=Mbfp2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 460 0 0 {name=l30 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 1240 490 0 1 {name=l31 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 1240 460 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {three stages match the gates of the reference path} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 460 0 0 {name=Mbfp3n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 430 0 1 {name=l33 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1760 460 0 0 {name=l34 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 1800 490 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {three stages match the gates of the reference path} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 460 0 0 {name=Mbfp3p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 460 0 0 {name=l38 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 2360 490 0 1 {name=l39 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2360 460 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {three stages match the gates of the reference path} 2400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 460 0 0 {name=Mbfn1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 430 0 1 {name=l41 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 2880 460 0 0 {name=l42 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2920 490 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {three stages match the gates of the reference path} 2960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 720 0 0 {name=Mbfn1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 720 0 0 {name=l46 sig_type=std_logic lab=rn}
C {lab_pin.sym} 120 750 0 1 {name=l47 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 120 720 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {three stages match the gates of the reference path} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 720 0 0 {name=Mbfn2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 690 0 1 {name=l49 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 640 720 0 0 {name=l50 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 680 750 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 720 0 1 {name=l52 sig_type=std_logic lab=vss}
T {three stages match the gates of the reference path} 720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 720 0 0 {name=Mbfn2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 690 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 720 0 0 {name=l54 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1240 750 0 1 {name=l55 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1240 720 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {three stages match the gates of the reference path} 1280 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 720 0 0 {name=Mbfn3n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 1 {name=l57 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1760 720 0 0 {name=l58 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1800 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 720 0 1 {name=l60 sig_type=std_logic lab=vss}
T {three stages match the gates of the reference path} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 720 0 0 {name=Mbfn3p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 690 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 720 0 0 {name=l62 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 2360 750 0 1 {name=l63 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2360 720 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {three stages match the gates of the reference path} 2400 700 0 0 0.2 0.2 {}
T {enable} 2840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l65 sig_type=std_logic lab=enb}
C {lab_pin.sym} 80 980 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 1010 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 980 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum size, static} 160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 980 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 950 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 980 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1010 0 1 {name=l71 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 980 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {minimum size, static} 720 960 0 0 0.2 0.2 {}
T {slope reference} 1160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 980 0 0 {name=Mref L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 950 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 980 0 0 {name=l74 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1800 1010 0 1 {name=l75 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1800 980 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {mirror unit, lvt for headroom, long for matching} 1840 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2340 980 0 0 {name=Rbias W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 950 0 1 {name=l77 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2340 1010 0 1 {name=l78 sig_type=std_logic lab=rbot}
C {lab_pin.sym} 2320 980 0 0 {name=l79 sig_type=std_logic lab=vss}
T {about 80 kOhm for 13 uA per unit, same material as the pulser and filter resistors} 2380 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 980 0 0 {name=Mref_en L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 950 0 1 {name=l80 sig_type=std_logic lab=rbot}
C {lab_pin.sym} 2880 980 0 0 {name=l81 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 1010 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 980 0 1 {name=l83 sig_type=std_logic lab=vss}
T {wide so its drop stays small against the resistor} 2960 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1240 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1240 0 0 {name=l85 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 1270 0 1 {name=l86 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 1240 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {holds the mirror off when disabled} 160 1220 0 0 0.2 0.2 {}
T {slope buffer} 600 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 1240 0 0 {name=Mtail L=1 W=140 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1210 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1240 0 0 {name=l89 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 1270 0 1 {name=l90 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 1240 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {28 mirror units, about 380 uA, slope is this current over the node capacitance} 1280 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1240 0 0 {name=Mpairp L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1210 0 1 {name=l92 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1760 1240 0 0 {name=l93 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1800 1270 0 1 {name=l94 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 1240 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {steering switch, low drop at full tail current} 1840 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1240 0 0 {name=Mpairn L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1210 0 1 {name=l96 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2320 1240 0 0 {name=l97 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2360 1270 0 1 {name=l98 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2360 1240 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {steering switch, low drop at full tail current} 2400 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 1240 0 0 {name=Rloadp W=1.41 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1210 0 1 {name=l100 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2900 1270 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1240 0 0 {name=l102 sig_type=std_logic lab=vss}
T {1.8 kOhm, about 0.33 ns with the hold capacitor, settles within a 600 MHz half period} 2940 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1500 0 0 {name=Rloadn W=1.41 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1470 0 1 {name=l103 sig_type=std_logic lab=sn}
C {lab_pin.sym} 100 1530 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1500 0 0 {name=l105 sig_type=std_logic lab=vss}
T {1.8 kOhm, about 0.33 ns with the hold capacitor, settles within a 600 MHz half period} 140 1480 0 0 0.2 0.2 {}
T {switch drive gating} 600 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1500 0 0 {name=Mgatenn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1470 0 1 {name=l106 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1200 1500 0 0 {name=l107 sig_type=std_logic lab=en}
C {lab_pin.sym} 1240 1530 0 1 {name=l108 sig_type=std_logic lab=samp}
C {lab_pin.sym} 1240 1500 0 1 {name=l109 sig_type=std_logic lab=vss}
T {passes samp while enabled} 1280 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1500 0 0 {name=Mgatenp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l110 sig_type=std_logic lab=samp}
C {lab_pin.sym} 1760 1500 0 0 {name=l111 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1800 1530 0 1 {name=l112 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1800 1500 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {passes samp while enabled} 1840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1500 0 0 {name=Mswn_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1470 0 1 {name=l114 sig_type=std_logic lab=swn}
C {lab_pin.sym} 2320 1500 0 0 {name=l115 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2360 1530 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1500 0 1 {name=l117 sig_type=std_logic lab=vss}
T {opens the switches when disabled} 2400 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1500 0 0 {name=Mgatepn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1470 0 1 {name=l118 sig_type=std_logic lab=swp}
C {lab_pin.sym} 2880 1500 0 0 {name=l119 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 1530 0 1 {name=l120 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 2920 1500 0 1 {name=l121 sig_type=std_logic lab=vss}
T {passes sampb while enabled} 2960 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1760 0 0 {name=Mgatepp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l122 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 80 1760 0 0 {name=l123 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 1790 0 1 {name=l124 sig_type=std_logic lab=swp}
C {lab_pin.sym} 120 1760 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {passes sampb while enabled} 160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1760 0 0 {name=Mswp_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1730 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1760 0 0 {name=l127 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1790 0 1 {name=l128 sig_type=std_logic lab=swp}
C {lab_pin.sym} 680 1760 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {opens the switches when disabled} 720 1740 0 0 0.2 0.2 {}
T {sampling switches} 1160 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1760 0 0 {name=Mswpn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 1 {name=l130 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 1760 1760 0 0 {name=l131 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1800 1790 0 1 {name=l132 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 1760 0 1 {name=l133 sig_type=std_logic lab=vss}
T {switch, nfet carries the track at the 0.3 V level, about 0.25 kOhm} 1840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1760 0 0 {name=Mswpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1730 0 1 {name=l134 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2320 1760 0 0 {name=l135 sig_type=std_logic lab=swp}
C {lab_pin.sym} 2360 1790 0 1 {name=l136 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 2360 1760 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {complementary switch, cancels injection} 2400 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1760 0 0 {name=Mdumpn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1730 0 1 {name=l138 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 2880 1760 0 0 {name=l139 sig_type=std_logic lab=swp}
C {lab_pin.sym} 2920 1790 0 1 {name=l140 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 2920 1760 0 1 {name=l141 sig_type=std_logic lab=vss}
T {half-size dummy} 2960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2020 0 0 {name=Mdumpp L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1990 0 1 {name=l142 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 80 2020 0 0 {name=l143 sig_type=std_logic lab=swn}
C {lab_pin.sym} 120 2050 0 1 {name=l144 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 120 2020 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {half-size dummy} 160 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 2020 0 0 {name=Choldp W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 1990 0 1 {name=l146 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 660 2050 0 1 {name=l147 sig_type=std_logic lab=vss}
T {hold capacitor 100 fF} 700 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2020 0 0 {name=Mhold_offp L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1990 0 1 {name=l148 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 1200 2020 0 0 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1240 2050 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 2020 0 1 {name=l151 sig_type=std_logic lab=vss}
T {defines the hold node when disabled, minimum size for low leakage} 1280 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2020 0 0 {name=Mswnn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1990 0 1 {name=l152 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1760 2020 0 0 {name=l153 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1800 2050 0 1 {name=l154 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1800 2020 0 1 {name=l155 sig_type=std_logic lab=vss}
T {switch, nfet carries the track at the 0.3 V level, about 0.25 kOhm} 1840 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2020 0 0 {name=Mswnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1990 0 1 {name=l156 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2320 2020 0 0 {name=l157 sig_type=std_logic lab=swp}
C {lab_pin.sym} 2360 2050 0 1 {name=l158 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 2360 2020 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {complementary switch, cancels injection} 2400 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2020 0 0 {name=Mdumnn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1990 0 1 {name=l160 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 2880 2020 0 0 {name=l161 sig_type=std_logic lab=swp}
C {lab_pin.sym} 2920 2050 0 1 {name=l162 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 2920 2020 0 1 {name=l163 sig_type=std_logic lab=vss}
T {half-size dummy} 2960 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2280 0 0 {name=Mdumnp L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2250 0 1 {name=l164 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 80 2280 0 0 {name=l165 sig_type=std_logic lab=swn}
C {lab_pin.sym} 120 2310 0 1 {name=l166 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 120 2280 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {half-size dummy} 160 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 2280 0 0 {name=Choldn W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 2250 0 1 {name=l168 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 660 2310 0 1 {name=l169 sig_type=std_logic lab=vss}
T {hold capacitor 100 fF} 700 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2280 0 0 {name=Mhold_offn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2250 0 1 {name=l170 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1200 2280 0 0 {name=l171 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1240 2310 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 2280 0 1 {name=l173 sig_type=std_logic lab=vss}
T {defines the hold node when disabled, minimum size for low leakage} 1280 2260 0 0 0.2 0.2 {}
T {wire loads} 1720 2240 0 0 0.2 0.2 {}
C {capa.sym} 2340 2280 0 0 {name=Cw_rp value=2f}
C {lab_pin.sym} 2340 2250 0 1 {name=l174 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2340 2310 0 1 {name=l175 sig_type=std_logic lab=vss}
T {wire estimate} 2380 2260 0 0 0.2 0.2 {}
C {capa.sym} 2900 2280 0 0 {name=Cw_rn value=2f}
C {lab_pin.sym} 2900 2250 0 1 {name=l176 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2900 2310 0 1 {name=l177 sig_type=std_logic lab=vss}
T {wire estimate} 2940 2260 0 0 0.2 0.2 {}
C {capa.sym} 100 2540 0 0 {name=Cw_bp1 value=2f}
C {lab_pin.sym} 100 2510 0 1 {name=l178 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 100 2570 0 1 {name=l179 sig_type=std_logic lab=vss}
T {wire estimate} 140 2520 0 0 0.2 0.2 {}
C {capa.sym} 660 2540 0 0 {name=Cw_bn1 value=2f}
C {lab_pin.sym} 660 2510 0 1 {name=l180 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 660 2570 0 1 {name=l181 sig_type=std_logic lab=vss}
T {wire estimate} 700 2520 0 0 0.2 0.2 {}
C {capa.sym} 1220 2540 0 0 {name=Cw_bp2 value=2f}
C {lab_pin.sym} 1220 2510 0 1 {name=l182 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 1220 2570 0 1 {name=l183 sig_type=std_logic lab=vss}
T {wire estimate} 1260 2520 0 0 0.2 0.2 {}
C {capa.sym} 1780 2540 0 0 {name=Cw_bn2 value=2f}
C {lab_pin.sym} 1780 2510 0 1 {name=l184 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1780 2570 0 1 {name=l185 sig_type=std_logic lab=vss}
T {wire estimate} 1820 2520 0 0 0.2 0.2 {}
C {capa.sym} 2340 2540 0 0 {name=Cw_bp value=3f}
C {lab_pin.sym} 2340 2510 0 1 {name=l186 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2340 2570 0 1 {name=l187 sig_type=std_logic lab=vss}
T {wire estimate} 2380 2520 0 0 0.2 0.2 {}
C {capa.sym} 2900 2540 0 0 {name=Cw_bn value=3f}
C {lab_pin.sym} 2900 2510 0 1 {name=l188 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2900 2570 0 1 {name=l189 sig_type=std_logic lab=vss}
T {wire estimate} 2940 2520 0 0 0.2 0.2 {}
C {capa.sym} 100 2800 0 0 {name=Cw_sp value=3f}
C {lab_pin.sym} 100 2770 0 1 {name=l190 sig_type=std_logic lab=sp}
C {lab_pin.sym} 100 2830 0 1 {name=l191 sig_type=std_logic lab=vss}
T {wire estimate} 140 2780 0 0 0.2 0.2 {}
C {capa.sym} 660 2800 0 0 {name=Cw_sn value=3f}
C {lab_pin.sym} 660 2770 0 1 {name=l192 sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 2830 0 1 {name=l193 sig_type=std_logic lab=vss}
T {wire estimate} 700 2780 0 0 0.2 0.2 {}
C {capa.sym} 1220 2800 0 0 {name=Cw_holdp value=4f}
C {lab_pin.sym} 1220 2770 0 1 {name=l194 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 1220 2830 0 1 {name=l195 sig_type=std_logic lab=vss}
T {wire estimate} 1260 2780 0 0 0.2 0.2 {}
C {capa.sym} 1780 2800 0 0 {name=Cw_holdn value=4f}
C {lab_pin.sym} 1780 2770 0 1 {name=l196 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1780 2830 0 1 {name=l197 sig_type=std_logic lab=vss}
T {wire estimate} 1820 2780 0 0 0.2 0.2 {}
C {capa.sym} 2340 2800 0 0 {name=Cw_tail value=2f}
C {lab_pin.sym} 2340 2770 0 1 {name=l198 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2340 2830 0 1 {name=l199 sig_type=std_logic lab=vss}
T {wire estimate} 2380 2780 0 0 0.2 0.2 {}
C {capa.sym} 2900 2800 0 0 {name=Cw_swn value=5f}
C {lab_pin.sym} 2900 2770 0 1 {name=l200 sig_type=std_logic lab=swn}
C {lab_pin.sym} 2900 2830 0 1 {name=l201 sig_type=std_logic lab=vss}
T {wire estimate} 2940 2780 0 0 0.2 0.2 {}
C {capa.sym} 100 3060 0 0 {name=Cw_swp value=5f}
C {lab_pin.sym} 100 3030 0 1 {name=l202 sig_type=std_logic lab=swp}
C {lab_pin.sym} 100 3090 0 1 {name=l203 sig_type=std_logic lab=vss}
T {wire estimate} 140 3040 0 0 0.2 0.2 {}
C {capa.sym} 660 3060 0 0 {name=Cw_pbias value=2f}
C {lab_pin.sym} 660 3030 0 1 {name=l204 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 3090 0 1 {name=l205 sig_type=std_logic lab=vss}
T {wire estimate} 700 3040 0 0 0.2 0.2 {}
