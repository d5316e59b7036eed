v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector pulser} -400 -520 0 0 0.6 0.6 {}
T {Drawn by xschem/draw/pulser.py; edit the script, not this file} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ref}
C {opin.sym} -400 -240 0 0 {name=p5 lab=refo}
C {opin.sym} -400 -200 0 0 {name=p6 lab=samp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=sampb}
C {opin.sym} -400 -120 0 0 {name=p8 lab=pulse}
T {reference receiver} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mrxn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l4 lab=vss}
T {same receiver as the tap side for matched delay} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=Mrxp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 400 260 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 440 230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 260 0 1 {name=l8 lab=vdd}
T {same receiver as the tap side for matched delay} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=Mron L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l9 lab=refo}
C {lab_pin.sym} 820 260 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 860 290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l12 lab=vss}
T {drives the pfd clock input} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=Mrop L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l13 lab=refo}
C {lab_pin.sym} 1240 260 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 1280 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 260 0 1 {name=l16 lab=vdd}
T {drives the pfd clock input} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 1660 260 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1700 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l20 lab=vss}
T {minimum size, static} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=enb}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 490 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=vdd}
T {minimum size, static} 60 560 0 0 0.2 0.2 {}
T {delay reference} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=Mref L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} -20 1040 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 1010 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l28 lab=vdd}
T {mirror unit, same as the slope reference} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1040 0 0 {name=Rbias W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1010 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 420 1070 0 0 {name=l30 lab=rbot}
C {lab_pin.sym} 400 1040 0 0 {name=l31 lab=vss}
T {same resistor as the slope reference} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=Mref_en L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l32 lab=rbot}
C {lab_pin.sym} 820 1040 0 0 {name=l33 lab=en}
C {lab_pin.sym} 860 1070 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 860 1040 0 1 {name=l35 lab=vss}
T {same as the slope reference} 900 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l36 lab=pbias}
C {lab_pin.sym} 1240 1040 0 0 {name=l37 lab=en}
C {lab_pin.sym} 1280 1010 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1280 1040 0 1 {name=l39 lab=vdd}
T {holds the mirror off when disabled} 1320 1080 0 0 0.2 0.2 {}
T {hold edge path} 0 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Mdsn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l40 lab=cs}
C {lab_pin.sym} -20 1560 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 20 1590 0 1 {name=l42 lab=Mds_r}
C {lab_pin.sym} 20 1560 0 1 {name=l43 lab=vss}
T {fast reset of the ramp node} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=Mdse L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l44 lab=Mds_r}
C {lab_pin.sym} 400 1560 0 0 {name=l45 lab=en}
C {lab_pin.sym} 440 1590 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 440 1560 0 1 {name=l47 lab=vss}
T {no reset when disabled} 480 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1560 0 0 {name=Mdsh L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l48 lab=cs}
C {lab_pin.sym} 820 1560 0 0 {name=l49 lab=en}
C {lab_pin.sym} 860 1530 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 860 1560 0 1 {name=l51 lab=vdd}
T {parks the ramp node high when disabled} 900 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=Mdsp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l52 lab=cs}
C {lab_pin.sym} 1240 1560 0 0 {name=l53 lab=x1}
C {lab_pin.sym} 1280 1530 0 1 {name=l54 lab=Mds_m}
C {lab_pin.sym} 1280 1560 0 1 {name=l55 lab=vdd}
T {ramp switch} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1560 0 0 {name=Mdsi L=1 W=55 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 1 {name=l56 lab=Mds_m}
C {lab_pin.sym} 1660 1560 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 1700 1530 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1700 1560 0 1 {name=l59 lab=vdd}
T {11 units so the hold edge matches the tap path delay} 1740 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=Mdsc W=1.75 L=1.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l60 lab=cs}
C {lab_pin.sym} 0 1850 0 0 {name=l61 lab=vss}
T {ramp capacitor, MIM so the delay tracks the slope} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1820 0 0 {name=Mzsn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l62 lab=zs}
C {lab_pin.sym} 400 1820 0 0 {name=l63 lab=cs}
C {lab_pin.sym} 440 1850 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 440 1820 0 1 {name=l65 lab=vss}
T {squares the ramp} 480 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1820 0 0 {name=Mzsp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=l66 lab=zs}
C {lab_pin.sym} 820 1820 0 0 {name=l67 lab=cs}
C {lab_pin.sym} 860 1790 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 860 1820 0 1 {name=l69 lab=vdd}
T {squares the ramp} 900 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=Ma1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l70 lab=za}
C {lab_pin.sym} 1240 1820 0 0 {name=l71 lab=zs}
C {lab_pin.sym} 1280 1850 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1280 1820 0 1 {name=l73 lab=vss}
T {first of two stages to samp} 1320 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1820 0 0 {name=Ma1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1850 0 1 {name=l74 lab=za}
C {lab_pin.sym} 1660 1820 0 0 {name=l75 lab=zs}
C {lab_pin.sym} 1700 1790 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1700 1820 0 1 {name=l77 lab=vdd}
T {first of two stages to samp} 1740 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=Ma2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l78 lab=samp}
C {lab_pin.sym} -20 2080 0 0 {name=l79 lab=za}
C {lab_pin.sym} 20 2110 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l81 lab=vss}
T {drives four switch gates} 60 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2080 0 0 {name=Ma2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2110 0 1 {name=l82 lab=samp}
C {lab_pin.sym} 400 2080 0 0 {name=l83 lab=za}
C {lab_pin.sym} 440 2050 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 440 2080 0 1 {name=l85 lab=vdd}
T {drives four switch gates} 480 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=Mbtn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l86 lab=zd}
C {lab_pin.sym} 820 2080 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 860 2110 0 1 {name=l88 lab=zs}
C {lab_pin.sym} 860 2080 0 1 {name=l89 lab=vss}
T {matches one inverter delay} 900 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2080 0 0 {name=Mbtp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 1 {name=l90 lab=zd}
C {lab_pin.sym} 1240 2080 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1280 2050 0 1 {name=l92 lab=zs}
C {lab_pin.sym} 1280 2080 0 1 {name=l93 lab=vdd}
T {matches one inverter delay} 1320 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2080 0 0 {name=Mb2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l94 lab=sampb}
C {lab_pin.sym} 1660 2080 0 0 {name=l95 lab=zd}
C {lab_pin.sym} 1700 2110 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1700 2080 0 1 {name=l97 lab=vss}
T {drives four switch gates} 1740 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=Mb2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l98 lab=sampb}
C {lab_pin.sym} -20 2340 0 0 {name=l99 lab=zd}
C {lab_pin.sym} 20 2310 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l101 lab=vdd}
T {drives four switch gates} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2340 0 0 {name=Mk1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2310 0 1 {name=l102 lab=sampb}
C {lab_pin.sym} 400 2340 0 0 {name=l103 lab=samp}
C {lab_pin.sym} 440 2370 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 440 2340 0 1 {name=l105 lab=vss}
T {weak cross couple aligns the edges} 480 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2340 0 0 {name=Mk1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l106 lab=sampb}
C {lab_pin.sym} 820 2340 0 0 {name=l107 lab=samp}
C {lab_pin.sym} 860 2310 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 860 2340 0 1 {name=l109 lab=vdd}
T {weak cross couple aligns the edges} 900 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2340 0 0 {name=Mk2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l110 lab=samp}
C {lab_pin.sym} 1240 2340 0 0 {name=l111 lab=sampb}
C {lab_pin.sym} 1280 2370 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1280 2340 0 1 {name=l113 lab=vss}
T {weak cross couple aligns the edges} 1320 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2340 0 0 {name=Mk2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l114 lab=samp}
C {lab_pin.sym} 1660 2340 0 0 {name=l115 lab=sampb}
C {lab_pin.sym} 1700 2310 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1700 2340 0 1 {name=l117 lab=vdd}
T {weak cross couple aligns the edges} 1740 2380 0 0 0.2 0.2 {}
T {pump pulse} 0 2540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=Md1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l118 lab=c1}
C {lab_pin.sym} -20 2860 0 0 {name=l119 lab=zs}
C {lab_pin.sym} 20 2890 0 1 {name=l120 lab=Md1_r}
C {lab_pin.sym} 20 2860 0 1 {name=l121 lab=vss}
T {fast reset of the ramp node} 60 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2860 0 0 {name=Md1e L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l122 lab=Md1_r}
C {lab_pin.sym} 400 2860 0 0 {name=l123 lab=en}
C {lab_pin.sym} 440 2890 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 440 2860 0 1 {name=l125 lab=vss}
T {no reset when disabled} 480 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2860 0 0 {name=Md1h L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2890 0 1 {name=l126 lab=c1}
C {lab_pin.sym} 820 2860 0 0 {name=l127 lab=en}
C {lab_pin.sym} 860 2830 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 860 2860 0 1 {name=l129 lab=vdd}
T {parks the ramp node high when disabled} 900 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2860 0 0 {name=Md1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2890 0 1 {name=l130 lab=c1}
C {lab_pin.sym} 1240 2860 0 0 {name=l131 lab=zs}
C {lab_pin.sym} 1280 2830 0 1 {name=l132 lab=Md1_m}
C {lab_pin.sym} 1280 2860 0 1 {name=l133 lab=vdd}
T {ramp switch} 1320 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2860 0 0 {name=Md1i L=1 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2890 0 1 {name=l134 lab=Md1_m}
C {lab_pin.sym} 1660 2860 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} 1700 2830 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1700 2860 0 1 {name=l137 lab=vdd}
T {4 units, pulse starts about 0.4 ns after the hold edge} 1740 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3120 0 0 {name=Md1c W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l138 lab=c1}
C {lab_pin.sym} 0 3150 0 0 {name=l139 lab=vss}
T {ramp capacitor, MIM so the delay tracks the slope} 40 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3120 0 0 {name=Mz1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3090 0 1 {name=l140 lab=z1}
C {lab_pin.sym} 400 3120 0 0 {name=l141 lab=c1}
C {lab_pin.sym} 440 3150 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 440 3120 0 1 {name=l143 lab=vss}
T {squares the ramp} 480 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3120 0 0 {name=Mz1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3150 0 1 {name=l144 lab=z1}
C {lab_pin.sym} 820 3120 0 0 {name=l145 lab=c1}
C {lab_pin.sym} 860 3090 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 860 3120 0 1 {name=l147 lab=vdd}
T {squares the ramp} 900 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3120 0 0 {name=Md2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 1 {name=l148 lab=c2}
C {lab_pin.sym} 1240 3120 0 0 {name=l149 lab=z1}
C {lab_pin.sym} 1280 3150 0 1 {name=l150 lab=Md2_r}
C {lab_pin.sym} 1280 3120 0 1 {name=l151 lab=vss}
T {fast reset of the ramp node} 1320 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3120 0 0 {name=Md2e L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 1 {name=l152 lab=Md2_r}
C {lab_pin.sym} 1660 3120 0 0 {name=l153 lab=en}
C {lab_pin.sym} 1700 3150 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1700 3120 0 1 {name=l155 lab=vss}
T {no reset when disabled} 1740 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=Md2h L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3410 0 1 {name=l156 lab=c2}
C {lab_pin.sym} -20 3380 0 0 {name=l157 lab=en}
C {lab_pin.sym} 20 3350 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 20 3380 0 1 {name=l159 lab=vdd}
T {parks the ramp node high when disabled} 60 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3380 0 0 {name=Md2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3410 0 1 {name=l160 lab=c2}
C {lab_pin.sym} 400 3380 0 0 {name=l161 lab=z1}
C {lab_pin.sym} 440 3350 0 1 {name=l162 lab=Md2_m}
C {lab_pin.sym} 440 3380 0 1 {name=l163 lab=vdd}
T {ramp switch} 480 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3380 0 0 {name=Md2i L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 3410 0 1 {name=l164 lab=Md2_m}
C {lab_pin.sym} 820 3380 0 0 {name=l165 lab=pbias}
C {lab_pin.sym} 860 3350 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 860 3380 0 1 {name=l167 lab=vdd}
T {one unit into 24 fF gives the 2 ns pulse, tracks the slope} 900 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3380 0 0 {name=Md2c W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 3350 0 0 {name=l168 lab=c2}
C {lab_pin.sym} 1260 3410 0 0 {name=l169 lab=vss}
T {ramp capacitor, MIM so the delay tracks the slope} 1300 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3380 0 0 {name=Mz2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3350 0 1 {name=l170 lab=z2}
C {lab_pin.sym} 1660 3380 0 0 {name=l171 lab=c2}
C {lab_pin.sym} 1700 3410 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1700 3380 0 1 {name=l173 lab=vss}
T {squares the ramp} 1740 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=Mz2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l174 lab=z2}
C {lab_pin.sym} -20 3640 0 0 {name=l175 lab=c2}
C {lab_pin.sym} 20 3610 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 20 3640 0 1 {name=l177 lab=vdd}
T {squares the ramp} 60 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3640 0 0 {name=Mz2bn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3610 0 1 {name=l178 lab=z2b}
C {lab_pin.sym} 400 3640 0 0 {name=l179 lab=z2}
C {lab_pin.sym} 440 3670 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 440 3640 0 1 {name=l181 lab=vss}
T {minimum size} 480 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3640 0 0 {name=Mz2bp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3670 0 1 {name=l182 lab=z2b}
C {lab_pin.sym} 820 3640 0 0 {name=l183 lab=z2}
C {lab_pin.sym} 860 3610 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 860 3640 0 1 {name=l185 lab=vdd}
T {minimum size} 900 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3640 0 0 {name=Mpona L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3610 0 1 {name=l186 lab=pulse}
C {lab_pin.sym} 1240 3640 0 0 {name=l187 lab=z1}
C {lab_pin.sym} 1280 3670 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1280 3640 0 1 {name=l189 lab=vss}
T {pulse between the two ramp edges, drives the pump steering} 1320 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3640 0 0 {name=Mponb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3610 0 1 {name=l190 lab=pulse}
C {lab_pin.sym} 1660 3640 0 0 {name=l191 lab=z2b}
C {lab_pin.sym} 1700 3670 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1700 3640 0 1 {name=l193 lab=vss}
T {pulse between the two ramp edges, drives the pump steering} 1740 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=Mpopa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3930 0 1 {name=l194 lab=pulse}
C {lab_pin.sym} -20 3900 0 0 {name=l195 lab=z1}
C {lab_pin.sym} 20 3870 0 1 {name=l196 lab=Mpo_x}
C {lab_pin.sym} 20 3900 0 1 {name=l197 lab=vdd}
T {pulse between the two ramp edges, drives the pump steering} 60 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3900 0 0 {name=Mpopb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3930 0 1 {name=l198 lab=Mpo_x}
C {lab_pin.sym} 400 3900 0 0 {name=l199 lab=z2b}
C {lab_pin.sym} 440 3870 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 440 3900 0 1 {name=l201 lab=vdd}
T {pulse between the two ramp edges, drives the pump steering} 480 3940 0 0 0.2 0.2 {}
T {wire loads} 0 4100 0 0 0.4 0.4 {}
C {capa.sym} 0 4420 0 0 {name=Cw_x1 m=1 value=2f}
C {lab_pin.sym} 0 4390 0 0 {name=l202 lab=x1}
C {lab_pin.sym} 0 4450 0 0 {name=l203 lab=vss}
T {wire estimate} 40 4460 0 0 0.2 0.2 {}
C {capa.sym} 420 4420 0 0 {name=Cw_refo m=1 value=5f}
C {lab_pin.sym} 420 4390 0 0 {name=l204 lab=refo}
C {lab_pin.sym} 420 4450 0 0 {name=l205 lab=vss}
T {wire estimate} 460 4460 0 0 0.2 0.2 {}
C {capa.sym} 840 4420 0 0 {name=Cw_cs m=1 value=2f}
C {lab_pin.sym} 840 4390 0 0 {name=l206 lab=cs}
C {lab_pin.sym} 840 4450 0 0 {name=l207 lab=vss}
T {wire estimate} 880 4460 0 0 0.2 0.2 {}
C {capa.sym} 1260 4420 0 0 {name=Cw_zs m=1 value=2f}
C {lab_pin.sym} 1260 4390 0 0 {name=l208 lab=zs}
C {lab_pin.sym} 1260 4450 0 0 {name=l209 lab=vss}
T {wire estimate} 1300 4460 0 0 0.2 0.2 {}
C {capa.sym} 1680 4420 0 0 {name=Cw_za m=1 value=2f}
C {lab_pin.sym} 1680 4390 0 0 {name=l210 lab=za}
C {lab_pin.sym} 1680 4450 0 0 {name=l211 lab=vss}
T {wire estimate} 1720 4460 0 0 0.2 0.2 {}
C {capa.sym} 0 4680 0 0 {name=Cw_zd m=1 value=2f}
C {lab_pin.sym} 0 4650 0 0 {name=l212 lab=zd}
C {lab_pin.sym} 0 4710 0 0 {name=l213 lab=vss}
T {wire estimate} 40 4720 0 0 0.2 0.2 {}
C {capa.sym} 420 4680 0 0 {name=Cw_samp m=1 value=10f}
C {lab_pin.sym} 420 4650 0 0 {name=l214 lab=samp}
C {lab_pin.sym} 420 4710 0 0 {name=l215 lab=vss}
T {wire estimate} 460 4720 0 0 0.2 0.2 {}
C {capa.sym} 840 4680 0 0 {name=Cw_sampb m=1 value=10f}
C {lab_pin.sym} 840 4650 0 0 {name=l216 lab=sampb}
C {lab_pin.sym} 840 4710 0 0 {name=l217 lab=vss}
T {wire estimate} 880 4720 0 0 0.2 0.2 {}
C {capa.sym} 1260 4680 0 0 {name=Cw_c1 m=1 value=2f}
C {lab_pin.sym} 1260 4650 0 0 {name=l218 lab=c1}
C {lab_pin.sym} 1260 4710 0 0 {name=l219 lab=vss}
T {wire estimate} 1300 4720 0 0 0.2 0.2 {}
C {capa.sym} 1680 4680 0 0 {name=Cw_z1 m=1 value=2f}
C {lab_pin.sym} 1680 4650 0 0 {name=l220 lab=z1}
C {lab_pin.sym} 1680 4710 0 0 {name=l221 lab=vss}
T {wire estimate} 1720 4720 0 0 0.2 0.2 {}
C {capa.sym} 0 4940 0 0 {name=Cw_c2 m=1 value=2f}
C {lab_pin.sym} 0 4910 0 0 {name=l222 lab=c2}
C {lab_pin.sym} 0 4970 0 0 {name=l223 lab=vss}
T {wire estimate} 40 4980 0 0 0.2 0.2 {}
C {capa.sym} 420 4940 0 0 {name=Cw_z2 m=1 value=2f}
C {lab_pin.sym} 420 4910 0 0 {name=l224 lab=z2}
C {lab_pin.sym} 420 4970 0 0 {name=l225 lab=vss}
T {wire estimate} 460 4980 0 0 0.2 0.2 {}
C {capa.sym} 840 4940 0 0 {name=Cw_z2b m=1 value=2f}
C {lab_pin.sym} 840 4910 0 0 {name=l226 lab=z2b}
C {lab_pin.sym} 840 4970 0 0 {name=l227 lab=vss}
T {wire estimate} 880 4980 0 0 0.2 0.2 {}
C {capa.sym} 1260 4940 0 0 {name=Cw_pulse m=1 value=5f}
C {lab_pin.sym} 1260 4910 0 0 {name=l228 lab=pulse}
C {lab_pin.sym} 1260 4970 0 0 {name=l229 lab=vss}
T {wire estimate} 1300 4980 0 0 0.2 0.2 {}
C {capa.sym} 1680 4940 0 0 {name=Cw_pbias m=1 value=3f}
C {lab_pin.sym} 1680 4910 0 0 {name=l230 lab=pbias}
C {lab_pin.sym} 1680 4970 0 0 {name=l231 lab=vss}
T {wire estimate} 1720 4980 0 0 0.2 0.2 {}
