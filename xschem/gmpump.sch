v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transconductance pump} -400 -520 0 0 0.6 0.6 {}
T {Drawn by xschem/draw/gmpump.py; edit the script, not this file} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=holdp}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=holdn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=pulse}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vctrl}
T {bias input} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l4 lab=vss}
T {minimum size, static} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 400 260 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 260 0 1 {name=l8 lab=vdd}
T {minimum size, static} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=Mdiode L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 820 260 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 860 290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l12 lab=vss}
T {takes the 10 uA bias, long for matching} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=Mbgn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 1240 260 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1280 290 0 1 {name=l15 lab=ibias}
C {lab_pin.sym} 1280 260 0 1 {name=l16 lab=vss}
T {connects the mirror while enabled} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=Mbgp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 1660 260 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1700 230 0 1 {name=l19 lab=ibias}
C {lab_pin.sym} 1700 260 0 1 {name=l20 lab=vdd}
T {connects the mirror while enabled} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mnb_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=nb}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 20 550 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=vss}
T {holds the mirror off when disabled} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=Mnb L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 400 520 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 440 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 520 0 1 {name=l28 lab=vss}
T {copies the bias to the pfet side} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=Mpb L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 820 520 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 860 490 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 860 520 0 1 {name=l32 lab=vdd}
T {tail mirror unit, lvt for headroom} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=Mpb_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 1240 520 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1280 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1280 520 0 1 {name=l36 lab=vdd}
T {holds the tails off when disabled} 1320 560 0 0 0.2 0.2 {}
T {degenerated pair} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=Mtail1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l37 lab=s1}
C {lab_pin.sym} -20 1040 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 20 1010 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l40 lab=vdd}
T {10 uA tail} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1040 0 0 {name=Mtail2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 400 1040 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 440 1010 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 440 1040 0 1 {name=l44 lab=vdd}
T {10 uA tail} 480 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1040 0 0 {name=Rdegen W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1010 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 840 1070 0 0 {name=l46 lab=s2}
C {lab_pin.sym} 820 1040 0 0 {name=l47 lab=vss}
T {50 kOhm sets gm to 20 uS with the output mirrors, same material as the filter resistor} 880 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1040 0 0 {name=Min1 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l48 lab=d1}
C {lab_pin.sym} 1240 1040 0 0 {name=l49 lab=holdp}
C {lab_pin.sym} 1280 1010 0 1 {name=l50 lab=s1}
C {lab_pin.sym} 1280 1040 0 1 {name=l51 lab=s1}
T {wide lvt with body on source for the 0.3 V input level, gm well above the resistor} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1040 0 0 {name=Min2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l52 lab=d2}
C {lab_pin.sym} 1660 1040 0 0 {name=l53 lab=holdn}
C {lab_pin.sym} 1700 1010 0 1 {name=l54 lab=s2}
C {lab_pin.sym} 1700 1040 0 1 {name=l55 lab=s2}
T {wide lvt with body on source for the 0.3 V input level, gm well above the resistor} 1740 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=Mld1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l56 lab=d1}
C {lab_pin.sym} -20 1300 0 0 {name=l57 lab=d1}
C {lab_pin.sym} 20 1330 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l59 lab=vss}
T {low diode voltage keeps the input pair saturated} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1300 0 0 {name=Mld2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l60 lab=d2}
C {lab_pin.sym} 400 1300 0 0 {name=l61 lab=d2}
C {lab_pin.sym} 440 1330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 440 1300 0 1 {name=l63 lab=vss}
T {low diode voltage keeps the input pair saturated} 480 1340 0 0 0.2 0.2 {}
T {output mirrors} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=Mosnk L=0.5 W=1.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l64 lab=on}
C {lab_pin.sym} -20 1820 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 20 1850 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l67 lab=vss}
T {sinks the holdp branch current, narrowed to cancel its higher drain voltage at 0.85 V} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1820 0 0 {name=Mofold L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l68 lab=d3}
C {lab_pin.sym} 400 1820 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 440 1850 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 440 1820 0 1 {name=l71 lab=vss}
T {copies the holdn branch current} 480 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1820 0 0 {name=Mpdiode L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=l72 lab=d3}
C {lab_pin.sym} 820 1820 0 0 {name=l73 lab=d3}
C {lab_pin.sym} 860 1790 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 860 1820 0 1 {name=l75 lab=vdd}
T {standard vt puts the fold drain near the diode voltage} 900 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1820 0 0 {name=Mosrc L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1850 0 1 {name=l76 lab=op}
C {lab_pin.sym} 1240 1820 0 0 {name=l77 lab=d3}
C {lab_pin.sym} 1280 1790 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1280 1820 0 1 {name=l79 lab=vdd}
T {sources the holdn branch current} 1320 1860 0 0 0.2 0.2 {}
T {steering} 0 2020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=Mpgna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l80 lab=pulseb}
C {lab_pin.sym} -20 2340 0 0 {name=l81 lab=pulse}
C {lab_pin.sym} 20 2370 0 1 {name=l82 lab=Mpg_x}
C {lab_pin.sym} 20 2340 0 1 {name=l83 lab=vss}
T {pump only while enabled} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2340 0 0 {name=Mpgnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2310 0 1 {name=l84 lab=Mpg_x}
C {lab_pin.sym} 400 2340 0 0 {name=l85 lab=en}
C {lab_pin.sym} 440 2370 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 440 2340 0 1 {name=l87 lab=vss}
T {pump only while enabled} 480 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2340 0 0 {name=Mpgpa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l88 lab=pulseb}
C {lab_pin.sym} 820 2340 0 0 {name=l89 lab=pulse}
C {lab_pin.sym} 860 2310 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 860 2340 0 1 {name=l91 lab=vdd}
T {pump only while enabled} 900 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2340 0 0 {name=Mpgpb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l92 lab=pulseb}
C {lab_pin.sym} 1240 2340 0 0 {name=l93 lab=en}
C {lab_pin.sym} 1280 2310 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1280 2340 0 1 {name=l95 lab=vdd}
T {pump only while enabled} 1320 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2340 0 0 {name=Mpin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l96 lab=pulsei}
C {lab_pin.sym} 1660 2340 0 0 {name=l97 lab=pulseb}
C {lab_pin.sym} 1700 2370 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1700 2340 0 1 {name=l99 lab=vss}
T {minimum size} 1740 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mpip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l100 lab=pulsei}
C {lab_pin.sym} -20 2600 0 0 {name=l101 lab=pulseb}
C {lab_pin.sym} 20 2570 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l103 lab=vdd}
T {minimum size} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2600 0 0 {name=Msrc_on L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2630 0 1 {name=l104 lab=vctrl}
C {lab_pin.sym} 400 2600 0 0 {name=l105 lab=pulseb}
C {lab_pin.sym} 440 2570 0 1 {name=l106 lab=op}
C {lab_pin.sym} 440 2600 0 1 {name=l107 lab=vdd}
T {minimum size for low injection} 480 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2600 0 0 {name=Msrc_dump L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2630 0 1 {name=l108 lab=dump}
C {lab_pin.sym} 820 2600 0 0 {name=l109 lab=dumpp}
C {lab_pin.sym} 860 2570 0 1 {name=l110 lab=op}
C {lab_pin.sym} 860 2600 0 1 {name=l111 lab=vdd}
T {same as the vctrl switch} 900 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2600 0 0 {name=Msnk_on L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=l112 lab=vctrl}
C {lab_pin.sym} 1240 2600 0 0 {name=l113 lab=pulsei}
C {lab_pin.sym} 1280 2630 0 1 {name=l114 lab=on}
C {lab_pin.sym} 1280 2600 0 1 {name=l115 lab=vss}
T {minimum size for low injection} 1320 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2600 0 0 {name=Msnk_dump L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l116 lab=dump}
C {lab_pin.sym} 1660 2600 0 0 {name=l117 lab=dumpn}
C {lab_pin.sym} 1700 2630 0 1 {name=l118 lab=on}
C {lab_pin.sym} 1700 2600 0 1 {name=l119 lab=vss}
T {same as the vctrl switch} 1740 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=Mdgna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l120 lab=dumpp}
C {lab_pin.sym} -20 2860 0 0 {name=l121 lab=pulseb}
C {lab_pin.sym} 20 2890 0 1 {name=l122 lab=Mdg_x}
C {lab_pin.sym} 20 2860 0 1 {name=l123 lab=vss}
T {opens the dump switches when disabled} 60 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2860 0 0 {name=Mdgnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l124 lab=Mdg_x}
C {lab_pin.sym} 400 2860 0 0 {name=l125 lab=en}
C {lab_pin.sym} 440 2890 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 440 2860 0 1 {name=l127 lab=vss}
T {opens the dump switches when disabled} 480 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2860 0 0 {name=Mdgpa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2890 0 1 {name=l128 lab=dumpp}
C {lab_pin.sym} 820 2860 0 0 {name=l129 lab=pulseb}
C {lab_pin.sym} 860 2830 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 860 2860 0 1 {name=l131 lab=vdd}
T {opens the dump switches when disabled} 900 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2860 0 0 {name=Mdgpb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2890 0 1 {name=l132 lab=dumpp}
C {lab_pin.sym} 1240 2860 0 0 {name=l133 lab=en}
C {lab_pin.sym} 1280 2830 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1280 2860 0 1 {name=l135 lab=vdd}
T {opens the dump switches when disabled} 1320 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2860 0 0 {name=Mdin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l136 lab=dumpn}
C {lab_pin.sym} 1660 2860 0 0 {name=l137 lab=dumpp}
C {lab_pin.sym} 1700 2890 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1700 2860 0 1 {name=l139 lab=vss}
T {minimum size} 1740 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=Mdip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 1 {name=l140 lab=dumpn}
C {lab_pin.sym} -20 3120 0 0 {name=l141 lab=dumpp}
C {lab_pin.sym} 20 3090 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 20 3120 0 1 {name=l143 lab=vdd}
T {minimum size} 60 3160 0 0 0.2 0.2 {}
T {disabled output} 0 3320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=Mop_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l144 lab=op}
C {lab_pin.sym} -20 3640 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 20 3670 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 20 3640 0 1 {name=l147 lab=vss}
T {pulls the source branch low so its vctrl switch is reverse biased} 60 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3640 0 0 {name=Mon_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3670 0 1 {name=l148 lab=on}
C {lab_pin.sym} 400 3640 0 0 {name=l149 lab=en}
C {lab_pin.sym} 440 3610 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 440 3640 0 1 {name=l151 lab=vdd}
T {pulls the sink branch high so its vctrl switch is reverse biased} 480 3680 0 0 0.2 0.2 {}
T {dump level} 0 3840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4160 0 0 {name=Mdump_en L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l152 lab=dtop}
C {lab_pin.sym} -20 4160 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 20 4130 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 20 4160 0 1 {name=l155 lab=vdd}
T {turns the divider off when disabled} 60 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 4160 0 0 {name=Rdump_top W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 4130 0 0 {name=l156 lab=dtop}
C {lab_pin.sym} 420 4190 0 0 {name=l157 lab=dump}
C {lab_pin.sym} 400 4160 0 0 {name=l158 lab=vss}
T {100 kOhm each side, mid supply near the lock point of vctrl} 460 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 4160 0 0 {name=Rdump_bot W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 4130 0 0 {name=l159 lab=dump}
C {lab_pin.sym} 840 4190 0 0 {name=l160 lab=dbot}
C {lab_pin.sym} 820 4160 0 0 {name=l161 lab=vss}
T {100 kOhm each side, mid supply near the lock point of vctrl} 880 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 4160 0 0 {name=Mdump_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4130 0 1 {name=l162 lab=dbot}
C {lab_pin.sym} 1240 4160 0 0 {name=l163 lab=en}
C {lab_pin.sym} 1280 4190 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1280 4160 0 1 {name=l165 lab=vss}
T {turns the divider off when disabled} 1320 4200 0 0 0.2 0.2 {}
T {wire loads} 0 4360 0 0 0.4 0.4 {}
C {capa.sym} 0 4680 0 0 {name=Cw_nb m=1 value=3f}
C {lab_pin.sym} 0 4650 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 0 4710 0 0 {name=l167 lab=vss}
T {wire estimate} 40 4720 0 0 0.2 0.2 {}
C {capa.sym} 420 4680 0 0 {name=Cw_pb m=1 value=3f}
C {lab_pin.sym} 420 4650 0 0 {name=l168 lab=pb}
C {lab_pin.sym} 420 4710 0 0 {name=l169 lab=vss}
T {wire estimate} 460 4720 0 0 0.2 0.2 {}
C {capa.sym} 840 4680 0 0 {name=Cw_s1 m=1 value=2f}
C {lab_pin.sym} 840 4650 0 0 {name=l170 lab=s1}
C {lab_pin.sym} 840 4710 0 0 {name=l171 lab=vss}
T {wire estimate} 880 4720 0 0 0.2 0.2 {}
C {capa.sym} 1260 4680 0 0 {name=Cw_s2 m=1 value=2f}
C {lab_pin.sym} 1260 4650 0 0 {name=l172 lab=s2}
C {lab_pin.sym} 1260 4710 0 0 {name=l173 lab=vss}
T {wire estimate} 1300 4720 0 0 0.2 0.2 {}
C {capa.sym} 1680 4680 0 0 {name=Cw_d1 m=1 value=2f}
C {lab_pin.sym} 1680 4650 0 0 {name=l174 lab=d1}
C {lab_pin.sym} 1680 4710 0 0 {name=l175 lab=vss}
T {wire estimate} 1720 4720 0 0 0.2 0.2 {}
C {capa.sym} 0 4940 0 0 {name=Cw_d2 m=1 value=2f}
C {lab_pin.sym} 0 4910 0 0 {name=l176 lab=d2}
C {lab_pin.sym} 0 4970 0 0 {name=l177 lab=vss}
T {wire estimate} 40 4980 0 0 0.2 0.2 {}
C {capa.sym} 420 4940 0 0 {name=Cw_d3 m=1 value=2f}
C {lab_pin.sym} 420 4910 0 0 {name=l178 lab=d3}
C {lab_pin.sym} 420 4970 0 0 {name=l179 lab=vss}
T {wire estimate} 460 4980 0 0 0.2 0.2 {}
C {capa.sym} 840 4940 0 0 {name=Cw_op m=1 value=2f}
C {lab_pin.sym} 840 4910 0 0 {name=l180 lab=op}
C {lab_pin.sym} 840 4970 0 0 {name=l181 lab=vss}
T {wire estimate} 880 4980 0 0 0.2 0.2 {}
C {capa.sym} 1260 4940 0 0 {name=Cw_on m=1 value=2f}
C {lab_pin.sym} 1260 4910 0 0 {name=l182 lab=on}
C {lab_pin.sym} 1260 4970 0 0 {name=l183 lab=vss}
T {wire estimate} 1300 4980 0 0 0.2 0.2 {}
C {capa.sym} 1680 4940 0 0 {name=Cw_dump m=1 value=3f}
C {lab_pin.sym} 1680 4910 0 0 {name=l184 lab=dump}
C {lab_pin.sym} 1680 4970 0 0 {name=l185 lab=vss}
T {wire estimate} 1720 4980 0 0 0.2 0.2 {}
C {capa.sym} 0 5200 0 0 {name=Cw_pulseb m=1 value=2f}
C {lab_pin.sym} 0 5170 0 0 {name=l186 lab=pulseb}
C {lab_pin.sym} 0 5230 0 0 {name=l187 lab=vss}
T {wire estimate} 40 5240 0 0 0.2 0.2 {}
C {capa.sym} 420 5200 0 0 {name=Cw_pulsei m=1 value=2f}
C {lab_pin.sym} 420 5170 0 0 {name=l188 lab=pulsei}
C {lab_pin.sym} 420 5230 0 0 {name=l189 lab=vss}
T {wire estimate} 460 5240 0 0 0.2 0.2 {}
C {capa.sym} 840 5200 0 0 {name=Cw_dumpp m=1 value=2f}
C {lab_pin.sym} 840 5170 0 0 {name=l190 lab=dumpp}
C {lab_pin.sym} 840 5230 0 0 {name=l191 lab=vss}
T {wire estimate} 880 5240 0 0 0.2 0.2 {}
C {capa.sym} 1260 5200 0 0 {name=Cw_dumpn m=1 value=2f}
C {lab_pin.sym} 1260 5170 0 0 {name=l192 lab=dumpn}
C {lab_pin.sym} 1260 5230 0 0 {name=l193 lab=vss}
T {wire estimate} 1300 5240 0 0 0.2 0.2 {}
