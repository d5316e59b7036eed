v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transconductance pump} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ibias}
C {ipin.sym} -300 160 0 0 {name=p5 lab=holdp}
C {ipin.sym} -300 200 0 0 {name=p6 lab=holdn}
C {ipin.sym} -300 240 0 0 {name=p7 lab=pulse}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vctrl}
T {bias input} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 640 200 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum size, static} 720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 200 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 1240 230 0 1 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1240 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum size, static} 1280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 200 0 0 {name=Mdiode L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1760 200 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1800 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {takes the 10 uA bias, long for matching} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 200 0 0 {name=Mbgn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 170 0 1 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2320 200 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 2360 230 0 1 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2360 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {connects the mirror while enabled} 2400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 200 0 0 {name=Mbgp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2880 200 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2920 230 0 1 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2920 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {connects the mirror while enabled} 2960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=Mnb_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 460 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 490 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 460 0 1 {name=l24 sig_type=std_logic lab=vss}
T {holds the mirror off when disabled} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 460 0 0 {name=Mnb L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 430 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 640 460 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 680 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 460 0 1 {name=l28 sig_type=std_logic lab=vss}
T {copies the bias to the pfet side} 720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 460 0 0 {name=Mpb L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 460 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1240 490 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1240 460 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {tail mirror unit, lvt for headroom} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 460 0 0 {name=Mpb_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 460 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1800 490 0 1 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1800 460 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {holds the tails off when disabled} 1840 440 0 0 0.2 0.2 {}
T {degenerated pair} 2280 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 460 0 0 {name=Mtail1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 460 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2920 490 0 1 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2920 460 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {10 uA tail} 2960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 720 0 0 {name=Mtail2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 720 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 750 0 1 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 120 720 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {10 uA tail} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 720 0 0 {name=Rdegen W=0.35 L=57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 690 0 1 {name=l45 sig_type=std_logic lab=s1}
C {lab_pin.sym} 660 750 0 1 {name=l46 sig_type=std_logic lab=s2}
C {lab_pin.sym} 640 720 0 0 {name=l47 sig_type=std_logic lab=vss}
T {57 kOhm sets gm to 20 uS with the output mirrors, same material as the filter resistor} 700 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 720 0 0 {name=Min1 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 690 0 1 {name=l48 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1200 720 0 0 {name=l49 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 1240 750 0 1 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1240 720 0 1 {name=l51 sig_type=std_logic lab=s1}
T {wide lvt with body on source for the 0.3 V input level, gm well above the resistor} 1280 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 720 0 0 {name=Min2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 690 0 1 {name=l52 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1760 720 0 0 {name=l53 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1800 750 0 1 {name=l54 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1800 720 0 1 {name=l55 sig_type=std_logic lab=s2}
T {wide lvt with body on source for the 0.3 V input level, gm well above the resistor} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 720 0 0 {name=Mld1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 690 0 1 {name=l56 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2320 720 0 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2360 750 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 720 0 1 {name=l59 sig_type=std_logic lab=vss}
T {low diode voltage keeps the input pair saturated} 2400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 720 0 0 {name=Mld2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 690 0 1 {name=l60 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2880 720 0 0 {name=l61 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2920 750 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 720 0 1 {name=l63 sig_type=std_logic lab=vss}
T {low diode voltage keeps the input pair saturated} 2960 700 0 0 0.2 0.2 {}
T {output mirrors} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 980 0 0 {name=Mosnk L=0.5 W=1.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 950 0 1 {name=l64 sig_type=std_logic lab=on}
C {lab_pin.sym} 640 980 0 0 {name=l65 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 1010 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 980 0 1 {name=l67 sig_type=std_logic lab=vss}
T {sinks the holdp branch current, narrowed to cancel its higher drain voltage at 0.85 V} 720 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 980 0 0 {name=Mofold L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 950 0 1 {name=l68 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1200 980 0 0 {name=l69 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1240 1010 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 980 0 1 {name=l71 sig_type=std_logic lab=vss}
T {copies the holdn branch current} 1280 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 980 0 0 {name=Mpdiode L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 950 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 980 0 0 {name=l73 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1800 1010 0 1 {name=l74 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1800 980 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {standard vt puts the fold drain near the diode voltage} 1840 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 980 0 0 {name=Mosrc L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 950 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 980 0 0 {name=l77 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2360 1010 0 1 {name=l78 sig_type=std_logic lab=op}
C {lab_pin.sym} 2360 980 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {sources the holdn branch current} 2400 960 0 0 0.2 0.2 {}
T {steering} 2840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=Mpgna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l80 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 80 1240 0 0 {name=l81 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 120 1270 0 1 {name=l82 sig_type=std_logic lab=Mpg_x}
C {lab_pin.sym} 120 1240 0 1 {name=l83 sig_type=std_logic lab=vss}
T {pump only while enabled} 160 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1240 0 0 {name=Mpgnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1210 0 1 {name=l84 sig_type=std_logic lab=Mpg_x}
C {lab_pin.sym} 640 1240 0 0 {name=l85 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1270 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1240 0 1 {name=l87 sig_type=std_logic lab=vss}
T {pump only while enabled} 720 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1240 0 0 {name=Mpgpa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1210 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1240 0 0 {name=l89 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1240 1270 0 1 {name=l90 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 1240 1240 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {pump only while enabled} 1280 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1240 0 0 {name=Mpgpb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1210 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1240 0 0 {name=l93 sig_type=std_logic lab=en}
C {lab_pin.sym} 1800 1270 0 1 {name=l94 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 1800 1240 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {pump only while enabled} 1840 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1240 0 0 {name=Mpin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1210 0 1 {name=l96 sig_type=std_logic lab=pulsei}
C {lab_pin.sym} 2320 1240 0 0 {name=l97 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 2360 1270 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1240 0 1 {name=l99 sig_type=std_logic lab=vss}
T {minimum size} 2400 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1240 0 0 {name=Mpip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1210 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 1240 0 0 {name=l101 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 2920 1270 0 1 {name=l102 sig_type=std_logic lab=pulsei}
C {lab_pin.sym} 2920 1240 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {minimum size} 2960 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=Msrc_on L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1470 0 1 {name=l104 sig_type=std_logic lab=op}
C {lab_pin.sym} 80 1500 0 0 {name=l105 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 120 1530 0 1 {name=l106 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 120 1500 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {minimum size for low injection} 160 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1500 0 0 {name=Msrc_dump L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1470 0 1 {name=l108 sig_type=std_logic lab=op}
C {lab_pin.sym} 640 1500 0 0 {name=l109 sig_type=std_logic lab=dumpp}
C {lab_pin.sym} 680 1530 0 1 {name=l110 sig_type=std_logic lab=dump}
C {lab_pin.sym} 680 1500 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {same as the vctrl switch} 720 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1500 0 0 {name=Msnk_on L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1470 0 1 {name=l112 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1200 1500 0 0 {name=l113 sig_type=std_logic lab=pulsei}
C {lab_pin.sym} 1240 1530 0 1 {name=l114 sig_type=std_logic lab=on}
C {lab_pin.sym} 1240 1500 0 1 {name=l115 sig_type=std_logic lab=vss}
T {minimum size for low injection} 1280 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1500 0 0 {name=Msnk_dump L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l116 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1760 1500 0 0 {name=l117 sig_type=std_logic lab=dumpn}
C {lab_pin.sym} 1800 1530 0 1 {name=l118 sig_type=std_logic lab=on}
C {lab_pin.sym} 1800 1500 0 1 {name=l119 sig_type=std_logic lab=vss}
T {same as the vctrl switch} 1840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1500 0 0 {name=Mdgna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1470 0 1 {name=l120 sig_type=std_logic lab=dumpp}
C {lab_pin.sym} 2320 1500 0 0 {name=l121 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 2360 1530 0 1 {name=l122 sig_type=std_logic lab=Mdg_x}
C {lab_pin.sym} 2360 1500 0 1 {name=l123 sig_type=std_logic lab=vss}
T {opens the dump switches when disabled} 2400 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1500 0 0 {name=Mdgnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1470 0 1 {name=l124 sig_type=std_logic lab=Mdg_x}
C {lab_pin.sym} 2880 1500 0 0 {name=l125 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 1530 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 1500 0 1 {name=l127 sig_type=std_logic lab=vss}
T {opens the dump switches when disabled} 2960 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1760 0 0 {name=Mdgpa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1760 0 0 {name=l129 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 120 1790 0 1 {name=l130 sig_type=std_logic lab=dumpp}
C {lab_pin.sym} 120 1760 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {opens the dump switches when disabled} 160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1760 0 0 {name=Mdgpb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1730 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1760 0 0 {name=l133 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1790 0 1 {name=l134 sig_type=std_logic lab=dumpp}
C {lab_pin.sym} 680 1760 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {opens the dump switches when disabled} 720 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1760 0 0 {name=Mdin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1730 0 1 {name=l136 sig_type=std_logic lab=dumpn}
C {lab_pin.sym} 1200 1760 0 0 {name=l137 sig_type=std_logic lab=dumpp}
C {lab_pin.sym} 1240 1790 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1760 0 1 {name=l139 sig_type=std_logic lab=vss}
T {minimum size} 1280 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1760 0 0 {name=Mdip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1760 0 0 {name=l141 sig_type=std_logic lab=dumpp}
C {lab_pin.sym} 1800 1790 0 1 {name=l142 sig_type=std_logic lab=dumpn}
C {lab_pin.sym} 1800 1760 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {minimum size} 1840 1740 0 0 0.2 0.2 {}
T {disabled output} 2280 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1760 0 0 {name=Mop_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1730 0 1 {name=l144 sig_type=std_logic lab=op}
C {lab_pin.sym} 2880 1760 0 0 {name=l145 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2920 1790 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 1760 0 1 {name=l147 sig_type=std_logic lab=vss}
T {pulls the source branch low so its vctrl switch is reverse biased} 2960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2020 0 0 {name=Mon_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1990 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2020 0 0 {name=l149 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 2050 0 1 {name=l150 sig_type=std_logic lab=on}
C {lab_pin.sym} 120 2020 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {pulls the sink branch high so its vctrl switch is reverse biased} 160 2000 0 0 0.2 0.2 {}
T {dump level} 600 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2020 0 0 {name=Mdump_en L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1990 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 2020 0 0 {name=l153 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1240 2050 0 1 {name=l154 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 1240 2020 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {turns the divider off when disabled} 1280 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 2020 0 0 {name=Rdump_top W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 1990 0 1 {name=l156 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 1780 2050 0 1 {name=l157 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1760 2020 0 0 {name=l158 sig_type=std_logic lab=vss}
T {100 kOhm each side, mid supply near the lock point of vctrl} 1820 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2340 2020 0 0 {name=Rdump_bot W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 1990 0 1 {name=l159 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2340 2050 0 1 {name=l160 sig_type=std_logic lab=dbot}
C {lab_pin.sym} 2320 2020 0 0 {name=l161 sig_type=std_logic lab=vss}
T {100 kOhm each side, mid supply near the lock point of vctrl} 2380 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2020 0 0 {name=Mdump_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1990 0 1 {name=l162 sig_type=std_logic lab=dbot}
C {lab_pin.sym} 2880 2020 0 0 {name=l163 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 2050 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 2020 0 1 {name=l165 sig_type=std_logic lab=vss}
T {turns the divider off when disabled} 2960 2000 0 0 0.2 0.2 {}
T {wire loads} 40 2240 0 0 0.2 0.2 {}
C {capa.sym} 660 2280 0 0 {name=Cw_nb value=3f}
C {lab_pin.sym} 660 2250 0 1 {name=l166 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 2310 0 1 {name=l167 sig_type=std_logic lab=vss}
T {wire estimate} 700 2260 0 0 0.2 0.2 {}
C {capa.sym} 1220 2280 0 0 {name=Cw_pb value=3f}
C {lab_pin.sym} 1220 2250 0 1 {name=l168 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 2310 0 1 {name=l169 sig_type=std_logic lab=vss}
T {wire estimate} 1260 2260 0 0 0.2 0.2 {}
C {capa.sym} 1780 2280 0 0 {name=Cw_s1 value=2f}
C {lab_pin.sym} 1780 2250 0 1 {name=l170 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1780 2310 0 1 {name=l171 sig_type=std_logic lab=vss}
T {wire estimate} 1820 2260 0 0 0.2 0.2 {}
C {capa.sym} 2340 2280 0 0 {name=Cw_s2 value=2f}
C {lab_pin.sym} 2340 2250 0 1 {name=l172 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2340 2310 0 1 {name=l173 sig_type=std_logic lab=vss}
T {wire estimate} 2380 2260 0 0 0.2 0.2 {}
C {capa.sym} 2900 2280 0 0 {name=Cw_d1 value=2f}
C {lab_pin.sym} 2900 2250 0 1 {name=l174 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2900 2310 0 1 {name=l175 sig_type=std_logic lab=vss}
T {wire estimate} 2940 2260 0 0 0.2 0.2 {}
C {capa.sym} 100 2540 0 0 {name=Cw_d2 value=2f}
C {lab_pin.sym} 100 2510 0 1 {name=l176 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 2570 0 1 {name=l177 sig_type=std_logic lab=vss}
T {wire estimate} 140 2520 0 0 0.2 0.2 {}
C {capa.sym} 660 2540 0 0 {name=Cw_d3 value=2f}
C {lab_pin.sym} 660 2510 0 1 {name=l178 sig_type=std_logic lab=d3}
C {lab_pin.sym} 660 2570 0 1 {name=l179 sig_type=std_logic lab=vss}
T {wire estimate} 700 2520 0 0 0.2 0.2 {}
C {capa.sym} 1220 2540 0 0 {name=Cw_op value=2f}
C {lab_pin.sym} 1220 2510 0 1 {name=l180 sig_type=std_logic lab=op}
C {lab_pin.sym} 1220 2570 0 1 {name=l181 sig_type=std_logic lab=vss}
T {wire estimate} 1260 2520 0 0 0.2 0.2 {}
C {capa.sym} 1780 2540 0 0 {name=Cw_on value=2f}
C {lab_pin.sym} 1780 2510 0 1 {name=l182 sig_type=std_logic lab=on}
C {lab_pin.sym} 1780 2570 0 1 {name=l183 sig_type=std_logic lab=vss}
T {wire estimate} 1820 2520 0 0 0.2 0.2 {}
C {capa.sym} 2340 2540 0 0 {name=Cw_dump value=3f}
C {lab_pin.sym} 2340 2510 0 1 {name=l184 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2340 2570 0 1 {name=l185 sig_type=std_logic lab=vss}
T {wire estimate} 2380 2520 0 0 0.2 0.2 {}
C {capa.sym} 2900 2540 0 0 {name=Cw_pulseb value=2f}
C {lab_pin.sym} 2900 2510 0 1 {name=l186 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 2900 2570 0 1 {name=l187 sig_type=std_logic lab=vss}
T {wire estimate} 2940 2520 0 0 0.2 0.2 {}
C {capa.sym} 100 2800 0 0 {name=Cw_pulsei value=2f}
C {lab_pin.sym} 100 2770 0 1 {name=l188 sig_type=std_logic lab=pulsei}
C {lab_pin.sym} 100 2830 0 1 {name=l189 sig_type=std_logic lab=vss}
T {wire estimate} 140 2780 0 0 0.2 0.2 {}
C {capa.sym} 660 2800 0 0 {name=Cw_dumpp value=2f}
C {lab_pin.sym} 660 2770 0 1 {name=l190 sig_type=std_logic lab=dumpp}
C {lab_pin.sym} 660 2830 0 1 {name=l191 sig_type=std_logic lab=vss}
T {wire estimate} 700 2780 0 0 0.2 0.2 {}
C {capa.sym} 1220 2800 0 0 {name=Cw_dumpn value=2f}
C {lab_pin.sym} 1220 2770 0 1 {name=l192 sig_type=std_logic lab=dumpn}
C {lab_pin.sym} 1220 2830 0 1 {name=l193 sig_type=std_logic lab=vss}
T {wire estimate} 1260 2780 0 0 0.2 0.2 {}
