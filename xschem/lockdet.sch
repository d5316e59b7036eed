v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lock detector} -400 -520 0 0 0.6 0.6 {}
T {A small copy of the detector's sampler on ph90/ph270 gives the quadrature sample; clocked comparators
decide after the pump pulse ends and latch quad and inwin for the rest of the reference period.} -400 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=samp}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=sampb}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=latch}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=holdp}
C {ipin.sym} -400 0 0 0 {name=p10 lab=holdn}
C {opin.sym} -380 40 0 0 {name=p11 lab=quad}
C {opin.sym} -380 80 0 0 {name=p12 lab=inwin}

T {enable} 0 -200 0 0 0.4 0.4 {}
N -20 -60 -20 60 {lab=en}
N 20 -30 20 30 {lab=enb}
N 20 0 80 0 {lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=la1 lab=en}
C {lab_pin.sym} 80 0 0 1 {name=la2 lab=enb}
C {lab_pin.sym} 20 -90 0 1 {name=la3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=la4 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=la5 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=la6 lab=vss}
T {minimum size, static} -60 110 0 0 0.2 0.2 {}

T {tap receivers} 0 260 0 0 0.4 0.4 {}
T {W1/W2 like every tap input; each drives its slope buffer switch directly, which saves the detector's three further stages (about 60 uA at 600 MHz)} 0 300 0 0 0.2 0.2 {}
N -20 400 -20 520 {lab=inp}
N 20 430 20 490 {lab=rp}
N 20 460 200 460 {lab=rp}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mrxpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mrxpn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=lb1 lab=inp}
C {lab_pin.sym} 20 370 0 1 {name=lb3 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=lb4 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=lb5 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=lb6 lab=vss}
C {lab_pin.sym} 150 460 0 1 {name=lb19 lab=rp}
N -20 700 -20 820 {lab=inn}
N 20 730 20 790 {lab=rn}
N 20 760 200 760 {lab=rn}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mrxnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=Mrxnn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=lb21 lab=inn}
C {lab_pin.sym} 20 670 0 1 {name=lb23 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=lb24 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=lb25 lab=vss}
C {lab_pin.sym} 20 820 0 1 {name=lb26 lab=vss}
C {lab_pin.sym} 150 760 0 1 {name=lb39 lab=rn}

T {slope reference} 1300 260 0 0 0.4 0.4 {}
N 1320 430 1320 490 {lab=pbias}
N 1280 400 1280 450 {lab=pbias}
N 1280 450 1320 450 {lab=pbias}
N 1320 550 1320 590 {lab=rbot}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=Mref L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=lc1 lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=lc2 lab=vdd}
C {lab_pin.sym} 1320 470 0 1 {name=lc3 lab=pbias}
C {sky130_fd_pr/res_high_po.sym} 1320 520 0 0 {name=Rbias W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 520 0 0 {name=lc4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=Mref_en L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 620 0 0 {name=lc5 lab=en}
C {lab_pin.sym} 1320 650 0 1 {name=lc6 lab=vss}
C {lab_pin.sym} 1320 620 0 1 {name=lc7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=lc8 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=lc9 lab=en}
C {lab_pin.sym} 1520 400 0 1 {name=lc10 lab=vdd}
C {lab_pin.sym} 1520 430 0 1 {name=lc11 lab=pbias}
T {the detector's 13 uA mirror unit} 1360 690 0 0 0.2 0.2 {}

T {slope buffer, a fourteenth of the detector's} 1800 260 0 0 0.4 0.4 {}
N 1820 430 1820 460 {lab=tail}
N 1820 460 2120 460 {lab=tail}
N 1720 460 1820 460 {lab=tail}
N 1720 460 1720 490 {lab=tail}
N 2120 460 2120 490 {lab=tail}
N 1720 550 1720 610 {lab=sp}
N 2120 550 2120 610 {lab=sn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=Mtail L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=ld1 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=ld2 lab=pbias}
C {lab_pin.sym} 1820 400 0 1 {name=ld3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 0 0 {name=Mpairp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 520 0 0 {name=ld4 lab=rp}
C {lab_pin.sym} 1720 520 0 1 {name=ld5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=Mpairn L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 520 0 0 {name=ld6 lab=rn}
C {lab_pin.sym} 2120 520 0 1 {name=ld7 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1720 640 0 0 {name=Rloadp W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 640 0 0 {name=ld8 lab=vss}
C {lab_pin.sym} 1720 670 0 0 {name=ld9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 640 0 0 {name=Rloadn W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 640 0 0 {name=ld10 lab=vss}
C {lab_pin.sym} 2120 670 0 0 {name=ld11 lab=vss}
C {lab_pin.sym} 1720 580 0 1 {name=ld12 lab=sp}
C {lab_pin.sym} 2120 580 0 1 {name=ld13 lab=sn}
T {2 mirror units, about 26 uA} 1860 420 0 0 0.2 0.2 {}
T {steering switches, a quarter of the detector's, light load on the receivers} 1740 700 0 0 0.2 0.2 {}
T {about 25 kOhm, fourteen times the detector's load, so the levels match with a fourteenth of the current} 1740 730 0 0 0.2 0.2 {}

T {sampling switches and hold capacitors} 2400 260 0 0 0.4 0.4 {}
N 2420 430 2420 490 {lab=qp}
N 2420 460 2520 460 {lab=qp}
N 2720 430 2720 490 {lab=qn}
N 2720 460 2820 460 {lab=qn}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=Mswp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=le1 lab=sp}
C {lab_pin.sym} 2380 400 0 0 {name=le2 lab=samp}
C {lab_pin.sym} 2420 400 0 1 {name=le3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=Mdmp L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 520 0 0 {name=le4 lab=sampb}
C {lab_pin.sym} 2420 550 0 1 {name=le5 lab=qp}
C {lab_pin.sym} 2420 520 0 1 {name=le6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 520 0 0 {name=Choldp W=2.2 L=2.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2520 550 0 0 {name=le7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=Mswn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=le8 lab=sn}
C {lab_pin.sym} 2680 400 0 0 {name=le9 lab=samp}
C {lab_pin.sym} 2720 400 0 1 {name=le10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 520 0 0 {name=Mdmn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 520 0 0 {name=le11 lab=sampb}
C {lab_pin.sym} 2720 550 0 1 {name=le12 lab=qn}
C {lab_pin.sym} 2720 520 0 1 {name=le13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 520 0 0 {name=Choldn W=2.2 L=2.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2820 550 0 0 {name=le14 lab=vss}
N 2520 460 2520 490 {lab=qp}
N 2820 460 2820 490 {lab=qn}
C {sky130_fd_pr/nfet_01v8.sym} 2400 680 0 0 {name=Mqoffp L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 650 0 1 {name=le15 lab=qp}
C {lab_pin.sym} 2380 680 0 0 {name=le16 lab=enb}
C {lab_pin.sym} 2420 710 0 1 {name=le17 lab=vss}
C {lab_pin.sym} 2420 680 0 1 {name=le18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 680 0 0 {name=Mqoffn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 650 0 1 {name=le19 lab=qn}
C {lab_pin.sym} 2680 680 0 0 {name=le20 lab=enb}
C {lab_pin.sym} 2720 710 0 1 {name=le21 lab=vss}
C {lab_pin.sym} 2720 680 0 1 {name=le22 lab=vss}
T {nfet switch only: at the 0.3 V level a pfet switch would be nearly off} 2380 740 0 0 0.2 0.2 {}
T {half-size dummies on sampb take back the switch's channel charge} 2380 770 0 0 0.2 0.2 {}
T {10 fF hold: only the sign is used, and a larger cap would slow the 25 kOhm load} 2380 800 0 0 0.2 0.2 {}
T {hold nodes to vss when disabled} 2380 830 0 0 0.2 0.2 {}

T {window thresholds} 3100 260 0 0 0.4 0.4 {}
N 3120 430 3120 470 {lab=refh}
N 3120 530 3120 570 {lab=refl}
N 3120 630 3120 670 {lab=rdiv}
C {sky130_fd_pr/res_high_po.sym} 3120 400 0 0 {name=Rtop W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3120 370 0 0 {name=lf1 lab=vdd}
C {lab_pin.sym} 3100 400 0 0 {name=lf2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3120 500 0 0 {name=Rmid W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 500 0 0 {name=lf3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3120 600 0 0 {name=Rbot W=0.35 L=56.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 600 0 0 {name=lf4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 700 0 0 {name=Mdiv_en L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 700 0 0 {name=lf5 lab=en}
C {lab_pin.sym} 3120 730 0 1 {name=lf6 lab=vss}
C {lab_pin.sym} 3120 700 0 1 {name=lf7 lab=vss}
C {lab_pin.sym} 3120 450 0 1 {name=lf8 lab=refh}
C {lab_pin.sym} 3120 550 0 1 {name=lf9 lab=refl}
T {refh - refl about 130 mV, which puts the window edges near +-115 mV of held differential (+-50 ps at 2.3 mV/ps); 5 uA} 3160 760 0 0 0.2 0.2 {}

T {comparator clock: evaluate from the end of latch until samp tracks again} 0 1000 0 0 0.4 0.4 {}
N 20 1130 20 1190 {lab=nm1}
N 20 1250 20 1310 {lab=nm2}
N 20 1370 20 1430 {lab=armed}
N 20 1400 260 1400 {lab=armed}
N 140 1400 140 1430 {lab=armed}
N 260 1400 260 1430 {lab=armed}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mar1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=lg1 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=lg2 lab=samp}
C {lab_pin.sym} 20 1100 0 1 {name=lg3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1220 0 0 {name=Mar2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1220 0 0 {name=lg4 lab=enb}
C {lab_pin.sym} 20 1220 0 1 {name=lg5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1340 0 0 {name=Mar3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1340 0 0 {name=lg6 lab=armb}
C {lab_pin.sym} 20 1340 0 1 {name=lg7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=Mar1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1460 0 0 {name=lg8 lab=samp}
C {lab_pin.sym} 20 1490 0 1 {name=lg9 lab=vss}
C {lab_pin.sym} 20 1460 0 1 {name=lg10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 1460 0 0 {name=Mar2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1460 0 0 {name=lg11 lab=enb}
C {lab_pin.sym} 140 1490 0 1 {name=lg12 lab=vss}
C {lab_pin.sym} 140 1460 0 1 {name=lg13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1460 0 0 {name=Mar3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1460 0 0 {name=lg14 lab=armb}
C {lab_pin.sym} 260 1490 0 1 {name=lg15 lab=vss}
C {lab_pin.sym} 260 1460 0 1 {name=lg16 lab=vss}
C {lab_pin.sym} 80 1400 0 1 {name=lg17 lab=armed}
T {armed = not (samp or enb or armb)} -20 1530 0 0 0.2 0.2 {}
N 420 1130 420 1190 {lab=nm3}
N 420 1250 420 1310 {lab=armb}
N 420 1280 540 1280 {lab=armb}
N 540 1280 540 1310 {lab=armb}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=Mab1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=lg20 lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=lg21 lab=latch}
C {lab_pin.sym} 420 1100 0 1 {name=lg22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1220 0 0 {name=Mab2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1220 0 0 {name=lg23 lab=armed}
C {lab_pin.sym} 420 1220 0 1 {name=lg24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1340 0 0 {name=Mab1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1340 0 0 {name=lg25 lab=latch}
C {lab_pin.sym} 420 1370 0 1 {name=lg26 lab=vss}
C {lab_pin.sym} 420 1340 0 1 {name=lg27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1340 0 0 {name=Mab2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1340 0 0 {name=lg28 lab=armed}
C {lab_pin.sym} 540 1370 0 1 {name=lg29 lab=vss}
C {lab_pin.sym} 540 1340 0 1 {name=lg30 lab=vss}
C {lab_pin.sym} 480 1280 0 1 {name=lg31 lab=armb}
T {armb = not (latch or armed)} 380 1410 0 0 0.2 0.2 {}
N 820 1130 820 1190 {lab=nm4}
N 820 1250 820 1310 {lab=ck}
N 820 1280 940 1280 {lab=ck}
N 940 1280 940 1310 {lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=Mck1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=lg40 lab=vdd}
C {lab_pin.sym} 780 1100 0 0 {name=lg41 lab=latch}
C {lab_pin.sym} 820 1100 0 1 {name=lg42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1220 0 0 {name=Mck2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1220 0 0 {name=lg43 lab=armb}
C {lab_pin.sym} 820 1220 0 1 {name=lg44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1340 0 0 {name=Mck1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1340 0 0 {name=lg45 lab=latch}
C {lab_pin.sym} 820 1370 0 1 {name=lg46 lab=vss}
C {lab_pin.sym} 820 1340 0 1 {name=lg47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1340 0 0 {name=Mck2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1340 0 0 {name=lg48 lab=armb}
C {lab_pin.sym} 940 1370 0 1 {name=lg49 lab=vss}
C {lab_pin.sym} 940 1340 0 1 {name=lg50 lab=vss}
C {lab_pin.sym} 880 1280 0 1 {name=lg51 lab=ck}
T {ck = armed and not latch} 780 1410 0 0 0.2 0.2 {}
N 1180 1100 1180 1220 {lab=ck}
N 1220 1130 1220 1190 {lab=ckb}
N 1220 1160 1300 1160 {lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Mckbp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=lg60 lab=vdd}
C {lab_pin.sym} 1220 1100 0 1 {name=lg61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1220 0 0 {name=Mckbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=lg62 lab=vss}
C {lab_pin.sym} 1220 1220 0 1 {name=lg63 lab=vss}
C {lab_pin.sym} 1180 1160 0 0 {name=lg64 lab=ck}
C {lab_pin.sym} 1300 1160 0 1 {name=lg65 lab=ckb}
T {drives three comparators' tails and resets} 1160 1280 0 0 0.2 0.2 {}

T {clocked comparators: pfet-input StrongARM, reset low while ckb is high} 0 1600 0 0 0.4 0.4 {}
T {quadrature sign: xaq high when qp is below qn} 0 1640 0 0 0.2 0.2 {}
N 20 1930 20 1990 {lab=xaq}
N 320 1930 320 1990 {lab=xbq}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=Mtq L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=lh1 lab=vdd}
C {lab_pin.sym} 180 1700 0 0 {name=lh2 lab=ckb}
C {lab_pin.sym} 220 1700 0 1 {name=lh3 lab=vdd}
C {lab_pin.sym} 220 1730 0 1 {name=lh4 lab=tq}
C {sky130_fd_pr/pfet_01v8.sym} 0 1780 0 0 {name=Miqp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=lh5 lab=tq}
C {lab_pin.sym} -20 1780 0 0 {name=lh6 lab=qp}
C {lab_pin.sym} 20 1780 0 1 {name=lh7 lab=vdd}
C {lab_pin.sym} 20 1810 0 1 {name=lh8 lab=aq}
C {sky130_fd_pr/pfet_01v8.sym} 300 1780 0 0 {name=Miqn L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1750 0 1 {name=lh9 lab=tq}
C {lab_pin.sym} 280 1780 0 0 {name=lh10 lab=qn}
C {lab_pin.sym} 320 1780 0 1 {name=lh11 lab=vdd}
C {lab_pin.sym} 320 1810 0 1 {name=lh12 lab=bq}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=Mlpaq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=lh13 lab=aq}
C {lab_pin.sym} -20 1900 0 0 {name=lh14 lab=xbq}
C {lab_pin.sym} 20 1900 0 1 {name=lh15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=Mlpbq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=lh16 lab=bq}
C {lab_pin.sym} 280 1900 0 0 {name=lh17 lab=xaq}
C {lab_pin.sym} 320 1900 0 1 {name=lh18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=Mlnaq L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2020 0 0 {name=lh19 lab=xbq}
C {lab_pin.sym} 20 2050 0 1 {name=lh20 lab=vss}
C {lab_pin.sym} 20 2020 0 1 {name=lh21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2020 0 0 {name=Mlnbq L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2020 0 0 {name=lh22 lab=xaq}
C {lab_pin.sym} 320 2050 0 1 {name=lh23 lab=vss}
C {lab_pin.sym} 320 2020 0 1 {name=lh24 lab=vss}
C {lab_pin.sym} 20 1960 0 1 {name=lh25 lab=xaq}
C {lab_pin.sym} 320 1960 0 1 {name=lh26 lab=xbq}
C {sky130_fd_pr/nfet_01v8.sym} 500 1780 0 0 {name=Mraq L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1750 0 1 {name=lh27 lab=aq}
C {lab_pin.sym} 480 1780 0 0 {name=lh28 lab=ckb}
C {lab_pin.sym} 520 1810 0 1 {name=lh29 lab=vss}
C {lab_pin.sym} 520 1780 0 1 {name=lh30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1900 0 0 {name=Mrbq L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1870 0 1 {name=lh31 lab=bq}
C {lab_pin.sym} 480 1900 0 0 {name=lh32 lab=ckb}
C {lab_pin.sym} 520 1930 0 1 {name=lh33 lab=vss}
C {lab_pin.sym} 520 1900 0 1 {name=lh34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2020 0 0 {name=Mrxaq L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1990 0 1 {name=lh35 lab=xaq}
C {lab_pin.sym} 480 2020 0 0 {name=lh36 lab=ckb}
C {lab_pin.sym} 520 2050 0 1 {name=lh37 lab=vss}
C {lab_pin.sym} 520 2020 0 1 {name=lh38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2140 0 0 {name=Mrxbq L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2110 0 1 {name=lh39 lab=xbq}
C {lab_pin.sym} 480 2140 0 0 {name=lh40 lab=ckb}
C {lab_pin.sym} 520 2170 0 1 {name=lh41 lab=vss}
C {lab_pin.sym} 520 2140 0 1 {name=lh42 lab=vss}

T {upper threshold: xau high when holdp - holdn is below refh - refl} 800 1640 0 0 0.2 0.2 {}
N 820 1930 820 1990 {lab=xau}
N 1220 1930 1220 1990 {lab=xbu}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=Mtu L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=li1 lab=vdd}
C {lab_pin.sym} 980 1700 0 0 {name=li2 lab=ckb}
C {lab_pin.sym} 1020 1700 0 1 {name=li3 lab=vdd}
C {lab_pin.sym} 1020 1730 0 1 {name=li4 lab=tu}
C {sky130_fd_pr/pfet_01v8.sym} 800 1780 0 0 {name=Miua L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1750 0 1 {name=li5 lab=tu}
C {lab_pin.sym} 780 1780 0 0 {name=li6 lab=holdp}
C {lab_pin.sym} 820 1780 0 1 {name=li7 lab=vdd}
C {lab_pin.sym} 820 1810 0 1 {name=li8 lab=au}
C {sky130_fd_pr/pfet_01v8.sym} 940 1780 0 0 {name=Miub L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1750 0 1 {name=li9 lab=tu}
C {lab_pin.sym} 920 1780 0 0 {name=li10 lab=refl}
C {lab_pin.sym} 960 1780 0 1 {name=li11 lab=vdd}
C {lab_pin.sym} 960 1810 0 1 {name=li12 lab=au}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1780 0 0 {name=Miuc L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1750 0 1 {name=li13 lab=tu}
C {lab_pin.sym} 1180 1780 0 0 {name=li14 lab=holdn}
C {lab_pin.sym} 1220 1780 0 1 {name=li15 lab=vdd}
C {lab_pin.sym} 1220 1810 0 1 {name=li16 lab=bu}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1780 0 0 {name=Miud L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1750 0 1 {name=li17 lab=tu}
C {lab_pin.sym} 1320 1780 0 0 {name=li18 lab=refh}
C {lab_pin.sym} 1360 1780 0 1 {name=li19 lab=vdd}
C {lab_pin.sym} 1360 1810 0 1 {name=li20 lab=bu}
C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=Mlpau L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=li21 lab=au}
C {lab_pin.sym} 780 1900 0 0 {name=li22 lab=xbu}
C {lab_pin.sym} 820 1900 0 1 {name=li23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=Mlpbu L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=li24 lab=bu}
C {lab_pin.sym} 1180 1900 0 0 {name=li25 lab=xau}
C {lab_pin.sym} 1220 1900 0 1 {name=li26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2020 0 0 {name=Mlnau L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2020 0 0 {name=li27 lab=xbu}
C {lab_pin.sym} 820 2050 0 1 {name=li28 lab=vss}
C {lab_pin.sym} 820 2020 0 1 {name=li29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2020 0 0 {name=Mlnbu L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2020 0 0 {name=li30 lab=xau}
C {lab_pin.sym} 1220 2050 0 1 {name=li31 lab=vss}
C {lab_pin.sym} 1220 2020 0 1 {name=li32 lab=vss}
C {lab_pin.sym} 820 1960 0 1 {name=li33 lab=xau}
C {lab_pin.sym} 1220 1960 0 1 {name=li34 lab=xbu}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1900 0 0 {name=Mrau L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 1870 0 1 {name=li35 lab=au}
C {lab_pin.sym} 1400 1900 0 0 {name=li36 lab=ckb}
C {lab_pin.sym} 1440 1930 0 1 {name=li37 lab=vss}
C {lab_pin.sym} 1440 1900 0 1 {name=li38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2020 0 0 {name=Mrbu L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 1990 0 1 {name=li39 lab=bu}
C {lab_pin.sym} 1400 2020 0 0 {name=li40 lab=ckb}
C {lab_pin.sym} 1440 2050 0 1 {name=li41 lab=vss}
C {lab_pin.sym} 1440 2020 0 1 {name=li42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2140 0 0 {name=Mrxau L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2110 0 1 {name=li43 lab=xau}
C {lab_pin.sym} 1400 2140 0 0 {name=li44 lab=ckb}
C {lab_pin.sym} 1440 2170 0 1 {name=li45 lab=vss}
C {lab_pin.sym} 1440 2140 0 1 {name=li46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2260 0 0 {name=Mrxbu L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2230 0 1 {name=li47 lab=xbu}
C {lab_pin.sym} 1400 2260 0 0 {name=li48 lab=ckb}
C {lab_pin.sym} 1440 2290 0 1 {name=li49 lab=vss}
C {lab_pin.sym} 1440 2260 0 1 {name=li50 lab=vss}

T {lower threshold: xal high when holdn - holdp is below refh - refl} 1700 1640 0 0 0.2 0.2 {}
N 1720 1930 1720 1990 {lab=xal}
N 2120 1930 2120 1990 {lab=xbl}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1700 0 0 {name=Mtl L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1670 0 1 {name=lj1 lab=vdd}
C {lab_pin.sym} 1880 1700 0 0 {name=lj2 lab=ckb}
C {lab_pin.sym} 1920 1700 0 1 {name=lj3 lab=vdd}
C {lab_pin.sym} 1920 1730 0 1 {name=lj4 lab=tl}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1780 0 0 {name=Mila L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1750 0 1 {name=lj5 lab=tl}
C {lab_pin.sym} 1680 1780 0 0 {name=lj6 lab=holdn}
C {lab_pin.sym} 1720 1780 0 1 {name=lj7 lab=vdd}
C {lab_pin.sym} 1720 1810 0 1 {name=lj8 lab=al}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1780 0 0 {name=Milb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1750 0 1 {name=lj9 lab=tl}
C {lab_pin.sym} 1820 1780 0 0 {name=lj10 lab=refl}
C {lab_pin.sym} 1860 1780 0 1 {name=lj11 lab=vdd}
C {lab_pin.sym} 1860 1810 0 1 {name=lj12 lab=al}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1780 0 0 {name=Milc L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1750 0 1 {name=lj13 lab=tl}
C {lab_pin.sym} 2080 1780 0 0 {name=lj14 lab=holdp}
C {lab_pin.sym} 2120 1780 0 1 {name=lj15 lab=vdd}
C {lab_pin.sym} 2120 1810 0 1 {name=lj16 lab=bl}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1780 0 0 {name=Mild L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1750 0 1 {name=lj17 lab=tl}
C {lab_pin.sym} 2220 1780 0 0 {name=lj18 lab=refh}
C {lab_pin.sym} 2260 1780 0 1 {name=lj19 lab=vdd}
C {lab_pin.sym} 2260 1810 0 1 {name=lj20 lab=bl}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1900 0 0 {name=Mlpal L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1870 0 1 {name=lj21 lab=al}
C {lab_pin.sym} 1680 1900 0 0 {name=lj22 lab=xbl}
C {lab_pin.sym} 1720 1900 0 1 {name=lj23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1900 0 0 {name=Mlpbl L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 1 {name=lj24 lab=bl}
C {lab_pin.sym} 2080 1900 0 0 {name=lj25 lab=xal}
C {lab_pin.sym} 2120 1900 0 1 {name=lj26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2020 0 0 {name=Mlnal L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2020 0 0 {name=lj27 lab=xbl}
C {lab_pin.sym} 1720 2050 0 1 {name=lj28 lab=vss}
C {lab_pin.sym} 1720 2020 0 1 {name=lj29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2020 0 0 {name=Mlnbl L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 2020 0 0 {name=lj30 lab=xal}
C {lab_pin.sym} 2120 2050 0 1 {name=lj31 lab=vss}
C {lab_pin.sym} 2120 2020 0 1 {name=lj32 lab=vss}
C {lab_pin.sym} 1720 1960 0 1 {name=lj33 lab=xal}
C {lab_pin.sym} 2120 1960 0 1 {name=lj34 lab=xbl}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1900 0 0 {name=Mral L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 1870 0 1 {name=lj35 lab=al}
C {lab_pin.sym} 2300 1900 0 0 {name=lj36 lab=ckb}
C {lab_pin.sym} 2340 1930 0 1 {name=lj37 lab=vss}
C {lab_pin.sym} 2340 1900 0 1 {name=lj38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 2020 0 0 {name=Mrbl L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 1990 0 1 {name=lj39 lab=bl}
C {lab_pin.sym} 2300 2020 0 0 {name=lj40 lab=ckb}
C {lab_pin.sym} 2340 2050 0 1 {name=lj41 lab=vss}
C {lab_pin.sym} 2340 2020 0 1 {name=lj42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 2140 0 0 {name=Mrxal L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 2110 0 1 {name=lj43 lab=xal}
C {lab_pin.sym} 2300 2140 0 0 {name=lj44 lab=ckb}
C {lab_pin.sym} 2340 2170 0 1 {name=lj45 lab=vss}
C {lab_pin.sym} 2340 2140 0 1 {name=lj46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 2260 0 0 {name=Mrxbl L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 2230 0 1 {name=lj47 lab=xbl}
C {lab_pin.sym} 2300 2260 0 0 {name=lj48 lab=ckb}
C {lab_pin.sym} 2340 2290 0 1 {name=lj49 lab=vss}
C {lab_pin.sym} 2340 2260 0 1 {name=lj50 lab=vss}
T {inputs W1 L0.15, two gates on each detector hold node; they fire only after the pump pulse: held common mode steps 14 mV, differential by 0.7 % of its value (0.01 mV near lock), tt; tail W2; latch nfets half the pfets; resets minimum} 0 2220 0 0 0.2 0.2 {}

T {output latches: each holds its comparator's decision through the reset phase} 0 2400 0 0 0.4 0.4 {}
N 20 2530 20 2590 {lab=nq1}
N 20 2650 20 2710 {lab=oq}
N 20 2680 140 2680 {lab=oq}
N 140 2680 140 2710 {lab=oq}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=Moq1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=lk1 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=lk2 lab=xbq}
C {lab_pin.sym} 20 2500 0 1 {name=lk3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2620 0 0 {name=Moq2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2620 0 0 {name=lk4 lab=oqb}
C {lab_pin.sym} 20 2620 0 1 {name=lk5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2740 0 0 {name=Moq1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2740 0 0 {name=lk6 lab=xbq}
C {lab_pin.sym} 20 2770 0 1 {name=lk7 lab=vss}
C {lab_pin.sym} 20 2740 0 1 {name=lk8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 2740 0 0 {name=Moq2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2740 0 0 {name=lk9 lab=oqb}
C {lab_pin.sym} 140 2770 0 1 {name=lk10 lab=vss}
C {lab_pin.sym} 140 2740 0 1 {name=lk11 lab=vss}
C {lab_pin.sym} 80 2680 0 1 {name=lk12 lab=oq}
N 320 2530 320 2590 {lab=nq2}
N 320 2650 320 2710 {lab=oqb}
N 320 2680 440 2680 {lab=oqb}
N 440 2680 440 2710 {lab=oqb}
C {sky130_fd_pr/pfet_01v8.sym} 300 2500 0 0 {name=Moqb1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2470 0 1 {name=lk13 lab=vdd}
C {lab_pin.sym} 280 2500 0 0 {name=lk14 lab=xaq}
C {lab_pin.sym} 320 2500 0 1 {name=lk15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2620 0 0 {name=Moqb2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2620 0 0 {name=lk16 lab=oq}
C {lab_pin.sym} 320 2620 0 1 {name=lk17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2740 0 0 {name=Moqb1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2740 0 0 {name=lk18 lab=xaq}
C {lab_pin.sym} 320 2770 0 1 {name=lk19 lab=vss}
C {lab_pin.sym} 320 2740 0 1 {name=lk20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2740 0 0 {name=Moqb2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 2740 0 0 {name=lk21 lab=oq}
C {lab_pin.sym} 440 2770 0 1 {name=lk22 lab=vss}
C {lab_pin.sym} 440 2740 0 1 {name=lk23 lab=vss}
C {lab_pin.sym} 380 2680 0 1 {name=lk24 lab=oqb}
T {oq follows xaq} -20 2800 0 0 0.2 0.2 {}
N 720 2530 720 2590 {lab=nu1}
N 720 2650 720 2710 {lab=ou}
N 720 2680 840 2680 {lab=ou}
N 840 2680 840 2710 {lab=ou}
C {sky130_fd_pr/pfet_01v8.sym} 700 2500 0 0 {name=Mou1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2470 0 1 {name=lk31 lab=vdd}
C {lab_pin.sym} 680 2500 0 0 {name=lk32 lab=xbu}
C {lab_pin.sym} 720 2500 0 1 {name=lk33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 2620 0 0 {name=Mou2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2620 0 0 {name=lk34 lab=oub}
C {lab_pin.sym} 720 2620 0 1 {name=lk35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2740 0 0 {name=Mou1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2740 0 0 {name=lk36 lab=xbu}
C {lab_pin.sym} 720 2770 0 1 {name=lk37 lab=vss}
C {lab_pin.sym} 720 2740 0 1 {name=lk38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 2740 0 0 {name=Mou2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2740 0 0 {name=lk39 lab=oub}
C {lab_pin.sym} 840 2770 0 1 {name=lk40 lab=vss}
C {lab_pin.sym} 840 2740 0 1 {name=lk41 lab=vss}
C {lab_pin.sym} 780 2680 0 1 {name=lk42 lab=ou}
N 1020 2530 1020 2590 {lab=nu2}
N 1020 2650 1020 2710 {lab=oub}
N 1020 2680 1140 2680 {lab=oub}
N 1140 2680 1140 2710 {lab=oub}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2500 0 0 {name=Moub1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 1 {name=lk43 lab=vdd}
C {lab_pin.sym} 980 2500 0 0 {name=lk44 lab=xau}
C {lab_pin.sym} 1020 2500 0 1 {name=lk45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2620 0 0 {name=Moub2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2620 0 0 {name=lk46 lab=ou}
C {lab_pin.sym} 1020 2620 0 1 {name=lk47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2740 0 0 {name=Moub1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2740 0 0 {name=lk48 lab=xau}
C {lab_pin.sym} 1020 2770 0 1 {name=lk49 lab=vss}
C {lab_pin.sym} 1020 2740 0 1 {name=lk50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2740 0 0 {name=Moub2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2740 0 0 {name=lk51 lab=ou}
C {lab_pin.sym} 1140 2770 0 1 {name=lk52 lab=vss}
C {lab_pin.sym} 1140 2740 0 1 {name=lk53 lab=vss}
C {lab_pin.sym} 1080 2680 0 1 {name=lk54 lab=oub}
T {ou follows xau} 680 2800 0 0 0.2 0.2 {}
N 1420 2530 1420 2590 {lab=nl1}
N 1420 2650 1420 2710 {lab=ol}
N 1420 2680 1540 2680 {lab=ol}
N 1540 2680 1540 2710 {lab=ol}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2500 0 0 {name=Mol1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 1 {name=lk61 lab=vdd}
C {lab_pin.sym} 1380 2500 0 0 {name=lk62 lab=xbl}
C {lab_pin.sym} 1420 2500 0 1 {name=lk63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2620 0 0 {name=Mol2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2620 0 0 {name=lk64 lab=olb}
C {lab_pin.sym} 1420 2620 0 1 {name=lk65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2740 0 0 {name=Mol1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2740 0 0 {name=lk66 lab=xbl}
C {lab_pin.sym} 1420 2770 0 1 {name=lk67 lab=vss}
C {lab_pin.sym} 1420 2740 0 1 {name=lk68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2740 0 0 {name=Mol2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2740 0 0 {name=lk69 lab=olb}
C {lab_pin.sym} 1540 2770 0 1 {name=lk70 lab=vss}
C {lab_pin.sym} 1540 2740 0 1 {name=lk71 lab=vss}
C {lab_pin.sym} 1480 2680 0 1 {name=lk72 lab=ol}
N 1720 2530 1720 2590 {lab=nl2}
N 1720 2650 1720 2710 {lab=olb}
N 1720 2680 1840 2680 {lab=olb}
N 1840 2680 1840 2710 {lab=olb}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2500 0 0 {name=Molb1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2470 0 1 {name=lk73 lab=vdd}
C {lab_pin.sym} 1680 2500 0 0 {name=lk74 lab=xal}
C {lab_pin.sym} 1720 2500 0 1 {name=lk75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2620 0 0 {name=Molb2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2620 0 0 {name=lk76 lab=ol}
C {lab_pin.sym} 1720 2620 0 1 {name=lk77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2740 0 0 {name=Molb1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2740 0 0 {name=lk78 lab=xal}
C {lab_pin.sym} 1720 2770 0 1 {name=lk79 lab=vss}
C {lab_pin.sym} 1720 2740 0 1 {name=lk80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2740 0 0 {name=Molb2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2740 0 0 {name=lk81 lab=ol}
C {lab_pin.sym} 1840 2770 0 1 {name=lk82 lab=vss}
C {lab_pin.sym} 1840 2740 0 1 {name=lk83 lab=vss}
C {lab_pin.sym} 1780 2680 0 1 {name=lk84 lab=olb}
T {ol follows xal} 1380 2800 0 0 0.2 0.2 {}

T {outputs, low while disabled} 0 2950 0 0 0.4 0.4 {}
N 20 3130 20 3160 {lab=quadb}
N 140 3130 140 3160 {lab=quadb}
N 20 3160 140 3160 {lab=quadb}
N 20 3160 20 3190 {lab=quadb}
N 20 3250 20 3310 {lab=nqo}
N 140 3160 280 3160 {lab=quadb}
N 280 3100 280 3220 {lab=quadb}
N 320 3130 320 3190 {lab=quad}
N 320 3160 400 3160 {lab=quad}
C {sky130_fd_pr/pfet_01v8.sym} 0 3100 0 0 {name=Mqo1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=lm1 lab=vdd}
C {lab_pin.sym} -20 3100 0 0 {name=lm2 lab=oq}
C {lab_pin.sym} 20 3100 0 1 {name=lm3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 3100 0 0 {name=Mqo2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 3070 0 1 {name=lm4 lab=vdd}
C {lab_pin.sym} 100 3100 0 0 {name=lm5 lab=en}
C {lab_pin.sym} 140 3100 0 1 {name=lm6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3220 0 0 {name=Mqo1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3220 0 0 {name=lm7 lab=oq}
C {lab_pin.sym} 20 3220 0 1 {name=lm8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3340 0 0 {name=Mqo2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3340 0 0 {name=lm9 lab=en}
C {lab_pin.sym} 20 3370 0 1 {name=lm10 lab=vss}
C {lab_pin.sym} 20 3340 0 1 {name=lm11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 3100 0 0 {name=Mqoip L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3070 0 1 {name=lm12 lab=vdd}
C {lab_pin.sym} 320 3100 0 1 {name=lm13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3220 0 0 {name=Mqoin L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3250 0 1 {name=lm14 lab=vss}
C {lab_pin.sym} 320 3220 0 1 {name=lm15 lab=vss}
C {lab_pin.sym} 400 3160 0 1 {name=lm16 lab=quad}
C {lab_pin.sym} 200 3160 0 1 {name=lm17 lab=quadb}
T {quad = oq and en} -20 3410 0 0 0.2 0.2 {}
N 720 3130 720 3160 {lab=inwinb}
N 840 3130 840 3160 {lab=inwinb}
N 960 3130 960 3160 {lab=inwinb}
N 720 3160 960 3160 {lab=inwinb}
N 720 3160 720 3190 {lab=inwinb}
N 720 3250 720 3310 {lab=nwo1}
N 720 3370 720 3430 {lab=nwo2}
N 960 3160 1100 3160 {lab=inwinb}
N 1100 3100 1100 3220 {lab=inwinb}
N 1140 3130 1140 3190 {lab=inwin}
N 1140 3160 1220 3160 {lab=inwin}
C {sky130_fd_pr/pfet_01v8.sym} 700 3100 0 0 {name=Mwo1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3070 0 1 {name=lm21 lab=vdd}
C {lab_pin.sym} 680 3100 0 0 {name=lm22 lab=ou}
C {lab_pin.sym} 720 3100 0 1 {name=lm23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 3100 0 0 {name=Mwo2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 3070 0 1 {name=lm24 lab=vdd}
C {lab_pin.sym} 800 3100 0 0 {name=lm25 lab=ol}
C {lab_pin.sym} 840 3100 0 1 {name=lm26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 3100 0 0 {name=Mwo3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3070 0 1 {name=lm27 lab=vdd}
C {lab_pin.sym} 920 3100 0 0 {name=lm28 lab=en}
C {lab_pin.sym} 960 3100 0 1 {name=lm29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 3220 0 0 {name=Mwo1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3220 0 0 {name=lm30 lab=ou}
C {lab_pin.sym} 720 3220 0 1 {name=lm31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 3340 0 0 {name=Mwo2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3340 0 0 {name=lm32 lab=ol}
C {lab_pin.sym} 720 3340 0 1 {name=lm33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 3460 0 0 {name=Mwo3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3460 0 0 {name=lm34 lab=en}
C {lab_pin.sym} 720 3490 0 1 {name=lm35 lab=vss}
C {lab_pin.sym} 720 3460 0 1 {name=lm36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3100 0 0 {name=Mwoip L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3070 0 1 {name=lm37 lab=vdd}
C {lab_pin.sym} 1140 3100 0 1 {name=lm38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3220 0 0 {name=Mwoin L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3250 0 1 {name=lm39 lab=vss}
C {lab_pin.sym} 1140 3220 0 1 {name=lm40 lab=vss}
C {lab_pin.sym} 1220 3160 0 1 {name=lm41 lab=inwin}
C {lab_pin.sym} 1020 3160 0 1 {name=lm42 lab=inwinb}
T {inwin = ou and ol and en; output inverters drive a logic input} 680 3530 0 0 0.2 0.2 {}

T {wire loads} 0 3650 0 0 0.4 0.4 {}
T {wire estimates} 0 4100 0 0 0.2 0.2 {}
C {capa.sym} 0 3760 0 0 {name=Cw_rp m=1 value=2f}
C {lab_pin.sym} 0 3730 0 0 {name=lw0a lab=rp}
C {lab_pin.sym} 0 3790 0 0 {name=lw0b lab=vss}
C {capa.sym} 200 3760 0 0 {name=Cw_rn m=1 value=2f}
C {lab_pin.sym} 200 3730 0 0 {name=lw1a lab=rn}
C {lab_pin.sym} 200 3790 0 0 {name=lw1b lab=vss}
C {capa.sym} 1600 3760 0 0 {name=Cw_pbias m=1 value=2f}
C {lab_pin.sym} 1600 3730 0 0 {name=lw8a lab=pbias}
C {lab_pin.sym} 1600 3790 0 0 {name=lw8b lab=vss}
C {capa.sym} 1800 3760 0 0 {name=Cw_tail m=1 value=2f}
C {lab_pin.sym} 1800 3730 0 0 {name=lw9a lab=tail}
C {lab_pin.sym} 1800 3790 0 0 {name=lw9b lab=vss}
C {capa.sym} 0 3920 0 0 {name=Cw_sp m=1 value=3f}
C {lab_pin.sym} 0 3890 0 0 {name=lw10a lab=sp}
C {lab_pin.sym} 0 3950 0 0 {name=lw10b lab=vss}
C {capa.sym} 200 3920 0 0 {name=Cw_sn m=1 value=3f}
C {lab_pin.sym} 200 3890 0 0 {name=lw11a lab=sn}
C {lab_pin.sym} 200 3950 0 0 {name=lw11b lab=vss}
C {capa.sym} 400 3920 0 0 {name=Cw_qp m=1 value=2f}
C {lab_pin.sym} 400 3890 0 0 {name=lw12a lab=qp}
C {lab_pin.sym} 400 3950 0 0 {name=lw12b lab=vss}
C {capa.sym} 600 3920 0 0 {name=Cw_qn m=1 value=2f}
C {lab_pin.sym} 600 3890 0 0 {name=lw13a lab=qn}
C {lab_pin.sym} 600 3950 0 0 {name=lw13b lab=vss}
C {capa.sym} 800 3920 0 0 {name=Cw_refh m=1 value=2f}
C {lab_pin.sym} 800 3890 0 0 {name=lw14a lab=refh}
C {lab_pin.sym} 800 3950 0 0 {name=lw14b lab=vss}
C {capa.sym} 1000 3920 0 0 {name=Cw_refl m=1 value=2f}
C {lab_pin.sym} 1000 3890 0 0 {name=lw15a lab=refl}
C {lab_pin.sym} 1000 3950 0 0 {name=lw15b lab=vss}
C {capa.sym} 1200 3920 0 0 {name=Cw_ck m=1 value=2f}
C {lab_pin.sym} 1200 3890 0 0 {name=lw16a lab=ck}
C {lab_pin.sym} 1200 3950 0 0 {name=lw16b lab=vss}
C {capa.sym} 1400 3920 0 0 {name=Cw_ckb m=1 value=4f}
C {lab_pin.sym} 1400 3890 0 0 {name=lw17a lab=ckb}
C {lab_pin.sym} 1400 3950 0 0 {name=lw17b lab=vss}
C {capa.sym} 1600 3920 0 0 {name=Cw_armed m=1 value=1f}
C {lab_pin.sym} 1600 3890 0 0 {name=lw18a lab=armed}
C {lab_pin.sym} 1600 3950 0 0 {name=lw18b lab=vss}
C {capa.sym} 1800 3920 0 0 {name=Cw_armb m=1 value=1f}
C {lab_pin.sym} 1800 3890 0 0 {name=lw19a lab=armb}
C {lab_pin.sym} 1800 3950 0 0 {name=lw19b lab=vss}
C {capa.sym} 0 4080 0 0 {name=Cw_xaq m=1 value=1f}
C {lab_pin.sym} 0 4050 0 0 {name=lw20a lab=xaq}
C {lab_pin.sym} 0 4110 0 0 {name=lw20b lab=vss}
C {capa.sym} 200 4080 0 0 {name=Cw_xbq m=1 value=1f}
C {lab_pin.sym} 200 4050 0 0 {name=lw21a lab=xbq}
C {lab_pin.sym} 200 4110 0 0 {name=lw21b lab=vss}
C {capa.sym} 400 4080 0 0 {name=Cw_xau m=1 value=1f}
C {lab_pin.sym} 400 4050 0 0 {name=lw22a lab=xau}
C {lab_pin.sym} 400 4110 0 0 {name=lw22b lab=vss}
C {capa.sym} 600 4080 0 0 {name=Cw_xbu m=1 value=1f}
C {lab_pin.sym} 600 4050 0 0 {name=lw23a lab=xbu}
C {lab_pin.sym} 600 4110 0 0 {name=lw23b lab=vss}
C {capa.sym} 800 4080 0 0 {name=Cw_xal m=1 value=1f}
C {lab_pin.sym} 800 4050 0 0 {name=lw24a lab=xal}
C {lab_pin.sym} 800 4110 0 0 {name=lw24b lab=vss}
C {capa.sym} 1000 4080 0 0 {name=Cw_xbl m=1 value=1f}
C {lab_pin.sym} 1000 4050 0 0 {name=lw25a lab=xbl}
C {lab_pin.sym} 1000 4110 0 0 {name=lw25b lab=vss}
C {capa.sym} 1200 4080 0 0 {name=Cw_quad m=1 value=3f}
C {lab_pin.sym} 1200 4050 0 0 {name=lw26a lab=quad}
C {lab_pin.sym} 1200 4110 0 0 {name=lw26b lab=vss}
C {capa.sym} 1400 4080 0 0 {name=Cw_inwin m=1 value=3f}
C {lab_pin.sym} 1400 4050 0 0 {name=lw27a lab=inwin}
C {lab_pin.sym} 1400 4110 0 0 {name=lw27b lab=vss}
C {lab_pin.sym} 2470 460 0 1 {name=lz5 lab=qp}
C {lab_pin.sym} 2770 460 0 1 {name=lz6 lab=qn}
C {lab_pin.sym} 1960 460 0 1 {name=lz7 lab=tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 500 0 0 {name=Crefh W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3300 470 0 0 {name=lf10 lab=refh}
C {lab_pin.sym} 3300 530 0 0 {name=lf11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 500 0 0 {name=Crefl W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3450 470 0 0 {name=lf12 lab=refl}
C {lab_pin.sym} 3450 530 0 0 {name=lf13 lab=vss}
T {50 fF each hold the thresholds against the comparators' kickback} 3300 570 0 0 0.2 0.2 {}
