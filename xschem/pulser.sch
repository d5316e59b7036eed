v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector pulser} -400 -520 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ref}
C {opin.sym} -400 -240 0 0 {name=p5 lab=refo}
C {opin.sym} -400 -200 0 0 {name=p6 lab=samp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=sampb}
C {opin.sym} -400 -120 0 0 {name=p8 lab=pulse}
T {reference receiver} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=Mrxp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mrxn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 230 0 1 {name=l4 lab=vss}
N 80 100 60 100 {lab=ref}
N 60 100 60 150 {lab=ref}
N 60 150 60 200 {lab=ref}
N 60 200 80 200 {lab=ref}
N 60 150 20 150 {lab=ref}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=ref}
N 120 130 120 150 {lab=x1}
N 120 150 120 170 {lab=x1}
T {same receiver as the tap side for matched delay} 40 10 0 0 0.2 0.2 {}
N 120 150 300 150 {lab=x1}
N 300 150 560 150 {lab=x1}
N 300 150 300 160 {lab=x1}
C {lab_pin.sym} 300 150 0 1 {name=l6 lab=x1}
C {capa.sym} 300 190 0 0 {name=Cw_x1 m=1 value=2f}
C {lab_pin.sym} 300 220 0 0 {name=l7 lab=vss}
T {wire estimate} 320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=Mrop L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mron L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=vss}
N 580 100 560 100 {lab=x1}
N 560 100 560 150 {lab=x1}
N 560 150 560 200 {lab=x1}
N 560 200 580 200 {lab=x1}
N 620 130 620 150 {lab=refo}
N 620 150 620 170 {lab=refo}
T {drives the pfd clock input} 540 10 0 0 0.2 0.2 {}
N 620 150 760 150 {lab=refo}
N 760 150 820 150 {lab=refo}
N 760 150 760 160 {lab=refo}
C {lab_pin.sym} 820 150 0 1 {name=l12 lab=refo}
C {capa.sym} 760 190 0 0 {name=Cw_refo m=1 value=5f}
C {lab_pin.sym} 760 220 0 0 {name=l13 lab=vss}
T {wire estimate} 780 200 0 0 0.2 0.2 {}
T {enable} 1000 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 200 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1120 230 0 1 {name=l17 lab=vss}
N 1080 100 1060 100 {lab=en}
N 1060 100 1060 150 {lab=en}
N 1060 150 1060 200 {lab=en}
N 1060 200 1080 200 {lab=en}
N 1060 150 1020 150 {lab=en}
C {lab_pin.sym} 1020 150 0 0 {name=l18 lab=en}
N 1120 130 1120 150 {lab=enb}
N 1120 150 1120 170 {lab=enb}
N 1120 150 1180 150 {lab=enb}
C {lab_pin.sym} 1180 150 0 1 {name=l19 lab=enb}
T {minimum size, static} 1040 10 0 0 0.2 0.2 {}
T {delay reference} 1400 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=Mref L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1520 100 0 1 {name=l21 lab=vdd}
N 1480 100 1460 100 {lab=pbias}
N 1460 100 1460 150 {lab=pbias}
N 1460 150 1520 150 {lab=pbias}
N 1520 130 1520 150 {lab=pbias}
N 1520 150 1520 170 {lab=pbias}
T {mirror unit, same as the slope reference} 1300 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 200 0 0 {name=Rbias W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 200 0 0 {name=l22 lab=vss}
T {same resistor as the slope reference} 1560 190 0 0 0.2 0.2 {}
N 1520 230 1520 250 {lab=rbot}
N 1520 250 1520 270 {lab=rbot}
C {lab_pin.sym} 1520 250 0 1 {name=l23 lab=rbot}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mref_en L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1520 300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1520 330 0 1 {name=l26 lab=vss}
T {same as the slope reference} 1560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l29 lab=en}
T {holds the mirror off when disabled} 1700 10 0 0 0.2 0.2 {}
N 1720 130 1720 150 {lab=pbias}
N 1520 150 1720 150 {lab=pbias}
N 1720 150 1820 150 {lab=pbias}
N 1820 150 1880 150 {lab=pbias}
N 1820 150 1820 160 {lab=pbias}
C {lab_pin.sym} 1880 150 0 1 {name=l30 lab=pbias}
C {capa.sym} 1820 190 0 0 {name=Cw_pbias m=1 value=3f}
C {lab_pin.sym} 1820 220 0 0 {name=l31 lab=vss}
T {wire estimate} 1840 200 0 0 0.2 0.2 {}
T {hold edge path} 0 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 120 500 0 0 {name=Rds W=0.35 L=1.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 470 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 100 500 0 0 {name=l34 lab=vss}
T {ramp resistor, same material as the slope buffer load; L 1.3 centres the hold between the 400 and 600 MHz tap delays:} 0 470 0 1 0.2 0.2 {}
T {the ramp is an RC of res_high_po and MIM, as the slope node, so the hold edge tracks the tap path over corners} 0 490 0 1 0.2 0.2 {}
N 120 530 120 570 {lab=Mds_m}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=Mdsp L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 600 0 1 {name=l35 lab=vdd}
T {ramp switch, W 8 so its resistance stays small against the ramp resistor} 0 590 0 1 0.2 0.2 {}
N 80 600 60 600 {lab=x1}
N 60 600 60 650 {lab=x1}
N 60 650 60 700 {lab=x1}
N 60 700 80 700 {lab=x1}
N 60 650 20 650 {lab=x1}
C {lab_pin.sym} 20 650 0 0 {name=l36 lab=x1}
N 120 630 120 650 {lab=cs}
N 120 650 120 670 {lab=cs}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=Mdsn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 700 0 1 {name=l37 lab=vss}
T {fast reset of the ramp node} 0 690 0 1 0.2 0.2 {}
N 120 730 120 770 {lab=Mds_r}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=Mdse L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 800 0 0 {name=l38 lab=en}
C {lab_pin.sym} 120 800 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 830 0 1 {name=l40 lab=vss}
T {no reset when disabled} 0 790 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 560 0 0 {name=Mdsh L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 530 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 260 560 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 220 560 0 0 {name=l43 lab=en}
T {parks the ramp node high when disabled} 310 550 0 0 0.2 0.2 {}
N 260 590 260 650 {lab=cs}
N 120 650 260 650 {lab=cs}
N 260 650 360 650 {lab=cs}
N 360 650 360 660 {lab=cs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 690 0 0 {name=Mdsc W=1.75 L=1.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 720 0 0 {name=l44 lab=vss}
T {ramp capacitor, MIM as the hold capacitor, so the RC tracks the slope node} 240 750 0 0 0.2 0.2 {}
N 360 650 560 650 {lab=cs}
N 560 650 560 660 {lab=cs}
C {lab_pin.sym} 560 650 0 1 {name=l45 lab=cs}
C {capa.sym} 560 690 0 0 {name=Cw_cs m=1 value=2f}
C {lab_pin.sym} 560 720 0 0 {name=l46 lab=vss}
T {wire estimate} 580 700 0 0 0.2 0.2 {}
N 560 650 760 650 {lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Mzsp L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Mzsn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 700 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 730 0 1 {name=l50 lab=vss}
N 780 600 760 600 {lab=cs}
N 760 600 760 650 {lab=cs}
N 760 650 760 700 {lab=cs}
N 760 700 780 700 {lab=cs}
N 820 630 820 650 {lab=zs}
N 820 650 820 670 {lab=zs}
T {squares the ramp, W 4/2 for a short delay into five gates} 740 510 0 0 0.2 0.2 {}
N 820 650 920 650 {lab=zs}
N 920 650 920 660 {lab=zs}
C {capa.sym} 920 690 0 0 {name=Cw_zs m=1 value=2f}
C {lab_pin.sym} 920 720 0 0 {name=l51 lab=vss}
T {wire estimate} 940 700 0 0 0.2 0.2 {}
N 920 650 1000 650 {lab=zs}
C {lab_pin.sym} 1000 650 0 1 {name=l52 lab=zs}
N 1000 650 1160 650 {lab=zs}
N 1000 650 1000 980 {lab=zs}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Ma1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=Ma1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 700 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 730 0 1 {name=l56 lab=vss}
N 1180 600 1160 600 {lab=zs}
N 1160 600 1160 650 {lab=zs}
N 1160 650 1160 700 {lab=zs}
N 1160 700 1180 700 {lab=zs}
N 1220 630 1220 650 {lab=za}
N 1220 650 1220 670 {lab=za}
T {first of two stages to samp} 1140 510 0 0 0.2 0.2 {}
N 1220 650 1440 650 {lab=za}
N 1440 650 1560 650 {lab=za}
N 1440 650 1440 660 {lab=za}
C {lab_pin.sym} 1440 650 0 1 {name=l57 lab=za}
C {capa.sym} 1440 690 0 0 {name=Cw_za m=1 value=2f}
C {lab_pin.sym} 1440 720 0 0 {name=l58 lab=vss}
T {wire estimate} 1460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Ma2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=Ma2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 700 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1620 730 0 1 {name=l62 lab=vss}
N 1580 600 1560 600 {lab=za}
N 1560 600 1560 650 {lab=za}
N 1560 650 1560 700 {lab=za}
N 1560 700 1580 700 {lab=za}
N 1620 630 1620 650 {lab=samp}
N 1620 650 1620 670 {lab=samp}
T {drives four switch gates} 1540 510 0 0 0.2 0.2 {}
N 1620 650 1760 650 {lab=samp}
N 1760 650 1880 650 {lab=samp}
N 1880 650 1960 650 {lab=samp}
N 1760 650 1760 660 {lab=samp}
C {lab_pin.sym} 1880 650 0 1 {name=l63 lab=samp}
C {capa.sym} 1760 690 0 0 {name=Cw_samp m=1 value=10f}
C {lab_pin.sym} 1760 720 0 0 {name=l64 lab=vss}
T {wire estimate} 1780 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mk1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=Mk1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 700 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2020 730 0 1 {name=l68 lab=vss}
N 1980 600 1960 600 {lab=samp}
N 1960 600 1960 650 {lab=samp}
N 1960 650 1960 700 {lab=samp}
N 1960 700 1980 700 {lab=samp}
N 2020 630 2020 650 {lab=sampb}
N 2020 650 2020 670 {lab=sampb}
N 2020 650 2100 650 {lab=sampb}
C {lab_pin.sym} 2100 650 0 1 {name=l69 lab=sampb}
T {weak cross couple aligns the edges} 1940 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=Mbtn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 950 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 950 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 950 2 0 {name=Mbtp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 950 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1320 950 0 0 {name=l73 lab=vdd}
N 1000 980 1220 980 {lab=zs}
N 1220 980 1320 980 {lab=zs}
N 1220 920 1320 920 {lab=zd}
T {matches one inverter delay} 1180 1010 0 0 0.2 0.2 {}
N 1320 920 1440 920 {lab=zd}
N 1440 920 1560 920 {lab=zd}
N 1440 920 1440 930 {lab=zd}
C {lab_pin.sym} 1440 920 0 1 {name=l74 lab=zd}
C {capa.sym} 1440 960 0 0 {name=Cw_zd m=1 value=2f}
C {lab_pin.sym} 1440 990 0 0 {name=l75 lab=vss}
T {wire estimate} 1460 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 870 0 0 {name=Mb2p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 840 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1620 870 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 970 0 0 {name=Mb2n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l79 lab=vss}
N 1580 870 1560 870 {lab=zd}
N 1560 870 1560 920 {lab=zd}
N 1560 920 1560 970 {lab=zd}
N 1560 970 1580 970 {lab=zd}
N 1620 900 1620 920 {lab=sampb}
N 1620 920 1620 940 {lab=sampb}
T {drives four switch gates} 1540 1040 0 0 0.2 0.2 {}
N 1620 920 1760 920 {lab=sampb}
N 1760 920 1880 920 {lab=sampb}
N 1880 920 1960 920 {lab=sampb}
N 1760 920 1760 930 {lab=sampb}
C {lab_pin.sym} 1880 920 0 1 {name=l80 lab=sampb}
C {capa.sym} 1760 960 0 0 {name=Cw_sampb m=1 value=10f}
C {lab_pin.sym} 1760 990 0 0 {name=l81 lab=vss}
T {wire estimate} 1780 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 870 0 0 {name=Mk2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 840 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2020 870 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 970 0 0 {name=Mk2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l85 lab=vss}
N 1980 870 1960 870 {lab=sampb}
N 1960 870 1960 920 {lab=sampb}
N 1960 920 1960 970 {lab=sampb}
N 1960 970 1980 970 {lab=sampb}
N 2020 900 2020 920 {lab=samp}
N 2020 920 2020 940 {lab=samp}
N 2020 920 2100 920 {lab=samp}
C {lab_pin.sym} 2100 920 0 1 {name=l86 lab=samp}
T {weak cross couple aligns the edges} 1940 1040 0 0 0.2 0.2 {}
T {pump pulse} 0 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1300 0 0 {name=Md1i L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 120 1300 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l89 lab=pbias}
T {1 unit: the pulse starts about 2 ns after the hold edge, once the gm pump has settled from the track phase's
swing, which it still carried 0.4 ns after the edge; later pulses bend the characteristic at ff} 0 1290 0 1 0.2 0.2 {}
N 120 1330 120 1370 {lab=Md1_m}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=Md1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1400 0 1 {name=l90 lab=vdd}
T {ramp switch} 0 1390 0 1 0.2 0.2 {}
N 80 1400 60 1400 {lab=zs}
N 60 1400 60 1450 {lab=zs}
N 60 1450 60 1500 {lab=zs}
N 60 1500 80 1500 {lab=zs}
N 60 1450 20 1450 {lab=zs}
C {lab_pin.sym} 20 1450 0 0 {name=l91 lab=zs}
N 120 1430 120 1450 {lab=c1}
N 120 1450 120 1470 {lab=c1}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=Md1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1500 0 1 {name=l92 lab=vss}
T {fast reset of the ramp node} 0 1490 0 1 0.2 0.2 {}
N 120 1530 120 1570 {lab=Md1_r}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=Md1e L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1600 0 0 {name=l93 lab=en}
C {lab_pin.sym} 120 1600 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 120 1630 0 1 {name=l95 lab=vss}
T {no reset when disabled} 0 1590 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1360 0 0 {name=Md1h L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1330 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 260 1360 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 220 1360 0 0 {name=l98 lab=en}
T {parks the ramp node high when disabled} 310 1350 0 0 0.2 0.2 {}
N 260 1390 260 1450 {lab=c1}
N 120 1450 260 1450 {lab=c1}
N 260 1450 360 1450 {lab=c1}
N 360 1450 360 1460 {lab=c1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1490 0 0 {name=Md1c W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1520 0 0 {name=l99 lab=vss}
T {ramp capacitor, MIM so the delay tracks the slope} 240 1550 0 0 0.2 0.2 {}
N 360 1450 560 1450 {lab=c1}
N 560 1450 560 1460 {lab=c1}
C {lab_pin.sym} 560 1450 0 1 {name=l100 lab=c1}
C {capa.sym} 560 1490 0 0 {name=Cw_c1 m=1 value=2f}
C {lab_pin.sym} 560 1520 0 0 {name=l101 lab=vss}
T {wire estimate} 580 1500 0 0 0.2 0.2 {}
N 560 1450 760 1450 {lab=c1}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=Mz1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 820 1400 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mz1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1500 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 820 1530 0 1 {name=l105 lab=vss}
N 780 1400 760 1400 {lab=c1}
N 760 1400 760 1450 {lab=c1}
N 760 1450 760 1500 {lab=c1}
N 760 1500 780 1500 {lab=c1}
N 820 1430 820 1450 {lab=z1}
N 820 1450 820 1470 {lab=z1}
T {squares the ramp} 740 1310 0 0 0.2 0.2 {}
N 820 1450 900 1450 {lab=z1}
N 900 1450 900 1460 {lab=z1}
C {lab_pin.sym} 900 1450 0 1 {name=l106 lab=z1}
C {capa.sym} 900 1490 0 0 {name=Cw_z1 m=1 value=2f}
C {lab_pin.sym} 900 1520 0 0 {name=l107 lab=vss}
T {wire estimate} 920 1500 0 0 0.2 0.2 {}
N 900 1450 1460 1450 {lab=z1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1300 0 0 {name=Md2i L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1520 1300 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1480 1300 0 0 {name=l110 lab=pbias}
T {one unit into 24 fF gives the 2 ns pulse, tracks the slope} 1400 1290 0 1 0.2 0.2 {}
N 1520 1330 1520 1370 {lab=Md2_m}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=Md2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1400 0 1 {name=l111 lab=vdd}
T {ramp switch} 1400 1390 0 1 0.2 0.2 {}
N 1480 1400 1460 1400 {lab=z1}
N 1460 1400 1460 1450 {lab=z1}
N 1460 1450 1460 1500 {lab=z1}
N 1460 1500 1480 1500 {lab=z1}
N 1520 1430 1520 1450 {lab=c2}
N 1520 1450 1520 1470 {lab=c2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=Md2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1500 0 1 {name=l112 lab=vss}
T {fast reset of the ramp node} 1400 1490 0 1 0.2 0.2 {}
N 1520 1530 1520 1570 {lab=Md2_r}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=Md2e L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1600 0 0 {name=l113 lab=en}
C {lab_pin.sym} 1520 1600 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1520 1630 0 1 {name=l115 lab=vss}
T {no reset when disabled} 1400 1590 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1360 0 0 {name=Md2h L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1330 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1660 1360 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1620 1360 0 0 {name=l118 lab=en}
T {parks the ramp node high when disabled} 1710 1350 0 0 0.2 0.2 {}
N 1660 1390 1660 1450 {lab=c2}
N 1520 1450 1660 1450 {lab=c2}
N 1660 1450 1760 1450 {lab=c2}
N 1760 1450 1760 1460 {lab=c2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1490 0 0 {name=Md2c W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 1520 0 0 {name=l119 lab=vss}
T {ramp capacitor, MIM so the delay tracks the slope} 1640 1550 0 0 0.2 0.2 {}
N 1760 1450 1960 1450 {lab=c2}
N 1960 1450 1960 1460 {lab=c2}
C {lab_pin.sym} 1960 1450 0 1 {name=l120 lab=c2}
C {capa.sym} 1960 1490 0 0 {name=Cw_c2 m=1 value=2f}
C {lab_pin.sym} 1960 1520 0 0 {name=l121 lab=vss}
T {wire estimate} 1980 1500 0 0 0.2 0.2 {}
N 1960 1450 2160 1450 {lab=c2}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1400 0 0 {name=Mz2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2220 1400 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=Mz2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1500 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 2220 1530 0 1 {name=l125 lab=vss}
N 2180 1400 2160 1400 {lab=c2}
N 2160 1400 2160 1450 {lab=c2}
N 2160 1450 2160 1500 {lab=c2}
N 2160 1500 2180 1500 {lab=c2}
N 2220 1430 2220 1450 {lab=z2}
N 2220 1450 2220 1470 {lab=z2}
T {squares the ramp} 2140 1310 0 0 0.2 0.2 {}
N 2220 1450 2300 1450 {lab=z2}
N 2300 1450 2560 1450 {lab=z2}
N 2300 1450 2300 1460 {lab=z2}
C {lab_pin.sym} 2300 1450 0 1 {name=l126 lab=z2}
C {capa.sym} 2300 1490 0 0 {name=Cw_z2 m=1 value=2f}
C {lab_pin.sym} 2300 1520 0 0 {name=l127 lab=vss}
T {wire estimate} 2320 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1400 0 0 {name=Mz2bp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 2620 1400 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=Mz2bn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1500 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2620 1530 0 1 {name=l131 lab=vss}
N 2580 1400 2560 1400 {lab=z2}
N 2560 1400 2560 1450 {lab=z2}
N 2560 1450 2560 1500 {lab=z2}
N 2560 1500 2580 1500 {lab=z2}
N 2620 1430 2620 1450 {lab=z2b}
N 2620 1450 2620 1470 {lab=z2b}
T {minimum size} 2540 1310 0 0 0.2 0.2 {}
N 2620 1450 2700 1450 {lab=z2b}
N 2700 1450 2760 1450 {lab=z2b}
N 2700 1450 2700 1460 {lab=z2b}
C {lab_pin.sym} 2760 1450 0 1 {name=l132 lab=z2b}
C {capa.sym} 2700 1490 0 0 {name=Cw_z2b m=1 value=2f}
C {lab_pin.sym} 2700 1520 0 0 {name=l133 lab=vss}
T {wire estimate} 2720 1500 0 0 0.2 0.2 {}
T {pulse gate} 0 1860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2000 0 0 {name=Mpopc L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 520 2000 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 480 2000 0 0 {name=l136 lab=passb}
T {blanking pull-up} 400 1990 0 1 0.2 0.2 {}
N 520 2030 520 2070 {lab=Mpo_y}
C {sky130_fd_pr/pfet_01v8.sym} 500 2100 0 0 {name=Mpopb L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2100 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 480 2100 0 0 {name=l138 lab=z2b}
T {pulse between the two ramp edges, drives the pump steering;} 400 2080 0 1 0.2 0.2 {}
T {three in series at W 6: 2.13 ns at tt, 2.07 ns with the former two at W 4} 400 2100 0 1 0.2 0.2 {}
N 520 2130 520 2170 {lab=Mpo_x}
C {sky130_fd_pr/pfet_01v8.sym} 500 2200 0 0 {name=Mpopa L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2200 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 480 2200 0 0 {name=l140 lab=z1}
T {pulse between the two ramp edges, drives the pump steering} 400 2190 0 1 0.2 0.2 {}
N 520 2230 520 2250 {lab=pulse}
N 520 2250 520 2270 {lab=pulse}
N 520 2250 720 2250 {lab=pulse}
N 720 2250 720 2270 {lab=pulse}
N 720 2250 920 2250 {lab=pulse}
N 920 2250 920 2270 {lab=pulse}
C {sky130_fd_pr/nfet_01v8.sym} 500 2300 0 0 {name=Mpona L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2300 0 0 {name=l141 lab=z1}
C {lab_pin.sym} 520 2300 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 520 2330 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 2300 0 0 {name=Mponb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2300 0 0 {name=l144 lab=z2b}
C {lab_pin.sym} 720 2300 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 720 2330 0 1 {name=l146 lab=vss}
T {pulse between the two ramp edges, drives the pump steering} 440 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2300 0 0 {name=Mponc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2300 0 0 {name=l147 lab=passb}
C {lab_pin.sym} 920 2300 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 920 2330 0 1 {name=l149 lab=vss}
T {holds pulse low while blanked, as the other pull-downs} 840 2390 0 0 0.2 0.2 {}
N 920 2250 1000 2250 {lab=pulse}
N 1000 2250 1100 2250 {lab=pulse}
N 1000 2250 1000 2260 {lab=pulse}
C {lab_pin.sym} 1100 2250 0 1 {name=l150 lab=pulse}
C {capa.sym} 1000 2290 0 0 {name=Cw_pulse m=1 value=5f}
C {lab_pin.sym} 1000 2320 0 0 {name=l151 lab=vss}
T {wire estimate} 1020 2300 0 0 0.2 0.2 {}
T {first pulse blanking} 1300 1980 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrbp_1.sym} 1400 2100 0 0 {name=xblank VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 2080 0 0 {name=l152 lab=z2b}
C {lab_pin.sym} 1310 2100 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1310 2120 0 0 {name=l154 lab=en}
C {lab_pin.sym} 1490 2080 0 1 {name=l155 lab=pass}
N 1490 2100 1560 2100 {lab=passb}
N 1560 2100 1620 2100 {lab=passb}
N 1560 2100 1560 2110 {lab=passb}
C {lab_pin.sym} 1620 2100 0 1 {name=l156 lab=passb}
C {capa.sym} 1560 2140 0 0 {name=Cw_passb m=1 value=2f}
C {lab_pin.sym} 1560 2170 0 0 {name=l157 lab=vss}
T {wire estimate} 1580 2150 0 0 0.2 0.2 {}
T {kit flop, cleared while en is low, set by the end of the first pulse (z2b rising):} 1200 2200 0 0 0.2 0.2 {}
T {the first pulse after en samples hold nodes and a delay bias still settling, so it is blanked} 1200 2220 0 0 0.2 0.2 {}
