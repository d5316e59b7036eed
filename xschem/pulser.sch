v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector pulser} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ref}
C {opin.sym} -300 160 0 0 {name=p5 lab=refo}
C {opin.sym} -300 200 0 0 {name=p6 lab=samp}
C {opin.sym} -300 240 0 0 {name=p7 lab=sampb}
C {opin.sym} -300 280 0 0 {name=p8 lab=pulse}
T {reference receiver} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=Mrxn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} 640 200 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 680 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {same receiver as the tap side for matched delay} 720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 200 0 0 {name=Mrxp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 200 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1240 230 0 1 {name=l7 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1240 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same receiver as the tap side for matched delay} 1280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 200 0 0 {name=Mron L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l9 sig_type=std_logic lab=refo}
C {lab_pin.sym} 1760 200 0 0 {name=l10 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1800 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives the pfd clock input} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=Mrop L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 200 0 0 {name=l14 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2360 230 0 1 {name=l15 sig_type=std_logic lab=refo}
C {lab_pin.sym} 2360 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {drives the pfd clock input} 2400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2880 200 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum size, static} 2960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 460 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 490 0 1 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 460 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum size, static} 160 440 0 0 0.2 0.2 {}
T {delay reference} 600 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 460 0 0 {name=Mref L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 460 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 490 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 460 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {mirror unit, same as the slope reference} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 460 0 0 {name=Rbias W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 430 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 490 0 1 {name=l30 sig_type=std_logic lab=rbot}
C {lab_pin.sym} 1760 460 0 0 {name=l31 sig_type=std_logic lab=vss}
T {same resistor as the slope reference} 1820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 460 0 0 {name=Mref_en L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 430 0 1 {name=l32 sig_type=std_logic lab=rbot}
C {lab_pin.sym} 2320 460 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} 2360 490 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 460 0 1 {name=l35 sig_type=std_logic lab=vss}
T {same as the slope reference} 2400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 460 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 430 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 460 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 490 0 1 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2920 460 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {holds the mirror off when disabled} 2960 440 0 0 0.2 0.2 {}
T {hold edge path} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 720 0 0 {name=Mdsn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 690 0 1 {name=l40 sig_type=std_logic lab=cs}
C {lab_pin.sym} 640 720 0 0 {name=l41 sig_type=std_logic lab=x1}
C {lab_pin.sym} 680 750 0 1 {name=l42 sig_type=std_logic lab=Mds_r}
C {lab_pin.sym} 680 720 0 1 {name=l43 sig_type=std_logic lab=vss}
T {fast reset of the ramp node} 720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 720 0 0 {name=Mdse L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 690 0 1 {name=l44 sig_type=std_logic lab=Mds_r}
C {lab_pin.sym} 1200 720 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 1240 750 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 720 0 1 {name=l47 sig_type=std_logic lab=vss}
T {no reset when disabled} 1280 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 720 0 0 {name=Mdsh L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 720 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 1800 750 0 1 {name=l50 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1800 720 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {parks the ramp node high when disabled} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 720 0 0 {name=Mdsp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 690 0 1 {name=l52 sig_type=std_logic lab=Mds_m}
C {lab_pin.sym} 2320 720 0 0 {name=l53 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2360 750 0 1 {name=l54 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2360 720 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {ramp switch} 2400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 720 0 0 {name=Mdsi L=1 W=55 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 690 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 720 0 0 {name=l57 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2920 750 0 1 {name=l58 sig_type=std_logic lab=Mds_m}
C {lab_pin.sym} 2920 720 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {11 units so the hold edge matches the tap path delay} 2960 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 980 0 0 {name=Mdsc W=1.75 L=1.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 950 0 1 {name=l60 sig_type=std_logic lab=cs}
C {lab_pin.sym} 100 1010 0 1 {name=l61 sig_type=std_logic lab=vss}
T {ramp capacitor, MIM so the delay tracks the slope} 140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 980 0 0 {name=Mzsn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 950 0 1 {name=l62 sig_type=std_logic lab=zs}
C {lab_pin.sym} 640 980 0 0 {name=l63 sig_type=std_logic lab=cs}
C {lab_pin.sym} 680 1010 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 980 0 1 {name=l65 sig_type=std_logic lab=vss}
T {squares the ramp} 720 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 980 0 0 {name=Mzsp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 950 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 980 0 0 {name=l67 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1240 1010 0 1 {name=l68 sig_type=std_logic lab=zs}
C {lab_pin.sym} 1240 980 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {squares the ramp} 1280 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 980 0 0 {name=Ma1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 950 0 1 {name=l70 sig_type=std_logic lab=za}
C {lab_pin.sym} 1760 980 0 0 {name=l71 sig_type=std_logic lab=zs}
C {lab_pin.sym} 1800 1010 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 980 0 1 {name=l73 sig_type=std_logic lab=vss}
T {first of two stages to samp} 1840 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 980 0 0 {name=Ma1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 950 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 980 0 0 {name=l75 sig_type=std_logic lab=zs}
C {lab_pin.sym} 2360 1010 0 1 {name=l76 sig_type=std_logic lab=za}
C {lab_pin.sym} 2360 980 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {first of two stages to samp} 2400 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 980 0 0 {name=Ma2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 950 0 1 {name=l78 sig_type=std_logic lab=samp}
C {lab_pin.sym} 2880 980 0 0 {name=l79 sig_type=std_logic lab=za}
C {lab_pin.sym} 2920 1010 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 980 0 1 {name=l81 sig_type=std_logic lab=vss}
T {drives four switch gates} 2960 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1240 0 0 {name=Ma2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1240 0 0 {name=l83 sig_type=std_logic lab=za}
C {lab_pin.sym} 120 1270 0 1 {name=l84 sig_type=std_logic lab=samp}
C {lab_pin.sym} 120 1240 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {drives four switch gates} 160 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1240 0 0 {name=Mbtn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1210 0 1 {name=l86 sig_type=std_logic lab=zd}
C {lab_pin.sym} 640 1240 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1270 0 1 {name=l88 sig_type=std_logic lab=zs}
C {lab_pin.sym} 680 1240 0 1 {name=l89 sig_type=std_logic lab=vss}
T {matches one inverter delay} 720 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1240 0 0 {name=Mbtp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1210 0 1 {name=l90 sig_type=std_logic lab=zs}
C {lab_pin.sym} 1200 1240 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1270 0 1 {name=l92 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1240 1240 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {matches one inverter delay} 1280 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1240 0 0 {name=Mb2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1210 0 1 {name=l94 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 1760 1240 0 0 {name=l95 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1800 1270 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1240 0 1 {name=l97 sig_type=std_logic lab=vss}
T {drives four switch gates} 1840 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1240 0 0 {name=Mb2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1210 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1240 0 0 {name=l99 sig_type=std_logic lab=zd}
C {lab_pin.sym} 2360 1270 0 1 {name=l100 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 2360 1240 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {drives four switch gates} 2400 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1240 0 0 {name=Mk1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1210 0 1 {name=l102 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 2880 1240 0 0 {name=l103 sig_type=std_logic lab=samp}
C {lab_pin.sym} 2920 1270 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 1240 0 1 {name=l105 sig_type=std_logic lab=vss}
T {weak cross couple aligns the edges} 2960 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=Mk1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1470 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1500 0 0 {name=l107 sig_type=std_logic lab=samp}
C {lab_pin.sym} 120 1530 0 1 {name=l108 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 120 1500 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {weak cross couple aligns the edges} 160 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1500 0 0 {name=Mk2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1470 0 1 {name=l110 sig_type=std_logic lab=samp}
C {lab_pin.sym} 640 1500 0 0 {name=l111 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 680 1530 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1500 0 1 {name=l113 sig_type=std_logic lab=vss}
T {weak cross couple aligns the edges} 720 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1500 0 0 {name=Mk2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1470 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1500 0 0 {name=l115 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 1240 1530 0 1 {name=l116 sig_type=std_logic lab=samp}
C {lab_pin.sym} 1240 1500 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {weak cross couple aligns the edges} 1280 1480 0 0 0.2 0.2 {}
T {pump pulse} 1720 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1500 0 0 {name=Md1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1470 0 1 {name=l118 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2320 1500 0 0 {name=l119 sig_type=std_logic lab=zs}
C {lab_pin.sym} 2360 1530 0 1 {name=l120 sig_type=std_logic lab=Md1_r}
C {lab_pin.sym} 2360 1500 0 1 {name=l121 sig_type=std_logic lab=vss}
T {fast reset of the ramp node} 2400 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1500 0 0 {name=Md1e L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1470 0 1 {name=l122 sig_type=std_logic lab=Md1_r}
C {lab_pin.sym} 2880 1500 0 0 {name=l123 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 1530 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 1500 0 1 {name=l125 sig_type=std_logic lab=vss}
T {no reset when disabled} 2960 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1760 0 0 {name=Md1h L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1760 0 0 {name=l127 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 1790 0 1 {name=l128 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 1760 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {parks the ramp node high when disabled} 160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1760 0 0 {name=Md1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1730 0 1 {name=l130 sig_type=std_logic lab=Md1_m}
C {lab_pin.sym} 640 1760 0 0 {name=l131 sig_type=std_logic lab=zs}
C {lab_pin.sym} 680 1790 0 1 {name=l132 sig_type=std_logic lab=c1}
C {lab_pin.sym} 680 1760 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {ramp switch} 720 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 1760 0 0 {name=Md1i L=1 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 1730 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1760 0 0 {name=l135 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 1790 0 1 {name=l136 sig_type=std_logic lab=Md1_m}
C {lab_pin.sym} 1240 1760 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {4 units, pulse starts about 0.4 ns after the hold edge} 1280 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1760 0 0 {name=Md1c W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1780 1730 0 1 {name=l138 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1780 1790 0 1 {name=l139 sig_type=std_logic lab=vss}
T {ramp capacitor, MIM so the delay tracks the slope} 1820 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1760 0 0 {name=Mz1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1730 0 1 {name=l140 sig_type=std_logic lab=z1}
C {lab_pin.sym} 2320 1760 0 0 {name=l141 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2360 1790 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1760 0 1 {name=l143 sig_type=std_logic lab=vss}
T {squares the ramp} 2400 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1760 0 0 {name=Mz1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1730 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 1760 0 0 {name=l145 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2920 1790 0 1 {name=l146 sig_type=std_logic lab=z1}
C {lab_pin.sym} 2920 1760 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {squares the ramp} 2960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2020 0 0 {name=Md2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1990 0 1 {name=l148 sig_type=std_logic lab=c2}
C {lab_pin.sym} 80 2020 0 0 {name=l149 sig_type=std_logic lab=z1}
C {lab_pin.sym} 120 2050 0 1 {name=l150 sig_type=std_logic lab=Md2_r}
C {lab_pin.sym} 120 2020 0 1 {name=l151 sig_type=std_logic lab=vss}
T {fast reset of the ramp node} 160 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2020 0 0 {name=Md2e L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1990 0 1 {name=l152 sig_type=std_logic lab=Md2_r}
C {lab_pin.sym} 640 2020 0 0 {name=l153 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 2050 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2020 0 1 {name=l155 sig_type=std_logic lab=vss}
T {no reset when disabled} 720 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2020 0 0 {name=Md2h L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1990 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 2020 0 0 {name=l157 sig_type=std_logic lab=en}
C {lab_pin.sym} 1240 2050 0 1 {name=l158 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1240 2020 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {parks the ramp node high when disabled} 1280 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2020 0 0 {name=Md2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1990 0 1 {name=l160 sig_type=std_logic lab=Md2_m}
C {lab_pin.sym} 1760 2020 0 0 {name=l161 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1800 2050 0 1 {name=l162 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1800 2020 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {ramp switch} 1840 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 2020 0 0 {name=Md2i L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 1990 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 2020 0 0 {name=l165 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2360 2050 0 1 {name=l166 sig_type=std_logic lab=Md2_m}
C {lab_pin.sym} 2360 2020 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {one unit into 24 fF gives the 2 ns pulse, tracks the slope} 2400 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 2020 0 0 {name=Md2c W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2900 1990 0 1 {name=l168 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2900 2050 0 1 {name=l169 sig_type=std_logic lab=vss}
T {ramp capacitor, MIM so the delay tracks the slope} 2940 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2280 0 0 {name=Mz2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2250 0 1 {name=l170 sig_type=std_logic lab=z2}
C {lab_pin.sym} 80 2280 0 0 {name=l171 sig_type=std_logic lab=c2}
C {lab_pin.sym} 120 2310 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2280 0 1 {name=l173 sig_type=std_logic lab=vss}
T {squares the ramp} 160 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2280 0 0 {name=Mz2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2250 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 2280 0 0 {name=l175 sig_type=std_logic lab=c2}
C {lab_pin.sym} 680 2310 0 1 {name=l176 sig_type=std_logic lab=z2}
C {lab_pin.sym} 680 2280 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {squares the ramp} 720 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2280 0 0 {name=Mz2bn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 2250 0 1 {name=l178 sig_type=std_logic lab=z2b}
C {lab_pin.sym} 1200 2280 0 0 {name=l179 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1240 2310 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 2280 0 1 {name=l181 sig_type=std_logic lab=vss}
T {minimum size} 1280 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2280 0 0 {name=Mz2bp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2250 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 2280 0 0 {name=l183 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1800 2310 0 1 {name=l184 sig_type=std_logic lab=z2b}
C {lab_pin.sym} 1800 2280 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {minimum size} 1840 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2280 0 0 {name=Mpona L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2250 0 1 {name=l186 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 2320 2280 0 0 {name=l187 sig_type=std_logic lab=z1}
C {lab_pin.sym} 2360 2310 0 1 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 2280 0 1 {name=l189 sig_type=std_logic lab=vss}
T {pulse between the two ramp edges, drives the pump steering} 2400 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2280 0 0 {name=Mponb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 2250 0 1 {name=l190 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 2880 2280 0 0 {name=l191 sig_type=std_logic lab=z2b}
C {lab_pin.sym} 2920 2310 0 1 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 2280 0 1 {name=l193 sig_type=std_logic lab=vss}
T {pulse between the two ramp edges, drives the pump steering} 2960 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2540 0 0 {name=Mpopa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2510 0 1 {name=l194 sig_type=std_logic lab=Mpo_x}
C {lab_pin.sym} 80 2540 0 0 {name=l195 sig_type=std_logic lab=z1}
C {lab_pin.sym} 120 2570 0 1 {name=l196 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 120 2540 0 1 {name=l197 sig_type=std_logic lab=vdd}
T {pulse between the two ramp edges, drives the pump steering} 160 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2540 0 0 {name=Mpopb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2510 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 2540 0 0 {name=l199 sig_type=std_logic lab=z2b}
C {lab_pin.sym} 680 2570 0 1 {name=l200 sig_type=std_logic lab=Mpo_x}
C {lab_pin.sym} 680 2540 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {pulse between the two ramp edges, drives the pump steering} 720 2520 0 0 0.2 0.2 {}
T {wire loads} 1160 2500 0 0 0.2 0.2 {}
C {capa.sym} 1780 2540 0 0 {name=Cw_x1 value=2f}
C {lab_pin.sym} 1780 2510 0 1 {name=l202 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1780 2570 0 1 {name=l203 sig_type=std_logic lab=vss}
T {wire estimate} 1820 2520 0 0 0.2 0.2 {}
C {capa.sym} 2340 2540 0 0 {name=Cw_refo value=5f}
C {lab_pin.sym} 2340 2510 0 1 {name=l204 sig_type=std_logic lab=refo}
C {lab_pin.sym} 2340 2570 0 1 {name=l205 sig_type=std_logic lab=vss}
T {wire estimate} 2380 2520 0 0 0.2 0.2 {}
C {capa.sym} 2900 2540 0 0 {name=Cw_cs value=2f}
C {lab_pin.sym} 2900 2510 0 1 {name=l206 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2900 2570 0 1 {name=l207 sig_type=std_logic lab=vss}
T {wire estimate} 2940 2520 0 0 0.2 0.2 {}
C {capa.sym} 100 2800 0 0 {name=Cw_zs value=2f}
C {lab_pin.sym} 100 2770 0 1 {name=l208 sig_type=std_logic lab=zs}
C {lab_pin.sym} 100 2830 0 1 {name=l209 sig_type=std_logic lab=vss}
T {wire estimate} 140 2780 0 0 0.2 0.2 {}
C {capa.sym} 660 2800 0 0 {name=Cw_za value=2f}
C {lab_pin.sym} 660 2770 0 1 {name=l210 sig_type=std_logic lab=za}
C {lab_pin.sym} 660 2830 0 1 {name=l211 sig_type=std_logic lab=vss}
T {wire estimate} 700 2780 0 0 0.2 0.2 {}
C {capa.sym} 1220 2800 0 0 {name=Cw_zd value=2f}
C {lab_pin.sym} 1220 2770 0 1 {name=l212 sig_type=std_logic lab=zd}
C {lab_pin.sym} 1220 2830 0 1 {name=l213 sig_type=std_logic lab=vss}
T {wire estimate} 1260 2780 0 0 0.2 0.2 {}
C {capa.sym} 1780 2800 0 0 {name=Cw_samp value=10f}
C {lab_pin.sym} 1780 2770 0 1 {name=l214 sig_type=std_logic lab=samp}
C {lab_pin.sym} 1780 2830 0 1 {name=l215 sig_type=std_logic lab=vss}
T {wire estimate} 1820 2780 0 0 0.2 0.2 {}
C {capa.sym} 2340 2800 0 0 {name=Cw_sampb value=10f}
C {lab_pin.sym} 2340 2770 0 1 {name=l216 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 2340 2830 0 1 {name=l217 sig_type=std_logic lab=vss}
T {wire estimate} 2380 2780 0 0 0.2 0.2 {}
C {capa.sym} 2900 2800 0 0 {name=Cw_c1 value=2f}
C {lab_pin.sym} 2900 2770 0 1 {name=l218 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2900 2830 0 1 {name=l219 sig_type=std_logic lab=vss}
T {wire estimate} 2940 2780 0 0 0.2 0.2 {}
C {capa.sym} 100 3060 0 0 {name=Cw_z1 value=2f}
C {lab_pin.sym} 100 3030 0 1 {name=l220 sig_type=std_logic lab=z1}
C {lab_pin.sym} 100 3090 0 1 {name=l221 sig_type=std_logic lab=vss}
T {wire estimate} 140 3040 0 0 0.2 0.2 {}
C {capa.sym} 660 3060 0 0 {name=Cw_c2 value=2f}
C {lab_pin.sym} 660 3030 0 1 {name=l222 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 3090 0 1 {name=l223 sig_type=std_logic lab=vss}
T {wire estimate} 700 3040 0 0 0.2 0.2 {}
C {capa.sym} 1220 3060 0 0 {name=Cw_z2 value=2f}
C {lab_pin.sym} 1220 3030 0 1 {name=l224 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1220 3090 0 1 {name=l225 sig_type=std_logic lab=vss}
T {wire estimate} 1260 3040 0 0 0.2 0.2 {}
C {capa.sym} 1780 3060 0 0 {name=Cw_z2b value=2f}
C {lab_pin.sym} 1780 3030 0 1 {name=l226 sig_type=std_logic lab=z2b}
C {lab_pin.sym} 1780 3090 0 1 {name=l227 sig_type=std_logic lab=vss}
T {wire estimate} 1820 3040 0 0 0.2 0.2 {}
C {capa.sym} 2340 3060 0 0 {name=Cw_pulse value=5f}
C {lab_pin.sym} 2340 3030 0 1 {name=l228 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 2340 3090 0 1 {name=l229 sig_type=std_logic lab=vss}
T {wire estimate} 2380 3040 0 0 0.2 0.2 {}
C {capa.sym} 2900 3060 0 0 {name=Cw_pbias value=3f}
C {lab_pin.sym} 2900 3030 0 1 {name=l230 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2900 3090 0 1 {name=l231 sig_type=std_logic lab=vss}
T {wire estimate} 2940 3040 0 0 0.2 0.2 {}
