v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dead-zone phase detector} -400 -520 0 0 0.6 0.6 {}
T {Drawn by xschem/draw/pfd.py; edit the script, not this file} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=fb}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=clear}
C {opin.sym} -400 -160 0 0 {name=p7 lab=up}
C {opin.sym} -400 -120 0 0 {name=p8 lab=dn}
C {opin.sym} -400 -80 0 0 {name=p9 lab=seen}
T {phase detector with delayed reset} 0 -60 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 100 260 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 10 240 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 10 260 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 10 280 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 190 240 0 1 {name=l4 lab=upr}
T {kit flip-flop, set by the reference edge} 20 310 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 520 260 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 430 240 0 0 {name=l5 lab=fb}
C {lab_pin.sym} 430 260 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 430 280 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 610 240 0 1 {name=l8 lab=dnr}
T {kit flip-flop, set by the divided edge} 440 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 940 260 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 880 240 0 0 {name=l9 lab=upr}
C {lab_pin.sym} 880 280 0 0 {name=l10 lab=dnr}
C {lab_pin.sym} 1000 260 0 1 {name=l11 lab=bothb}
T {both flip-flops set} 860 310 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1360 260 0 0 {name=xdly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 260 0 0 {name=l12 lab=bothb}
C {lab_pin.sym} 1400 260 0 1 {name=l13 lab=bothd}
T {reset delay lets both flip-flops settle and meets the reset pulse width} 1280 310 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1780 260 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1720 240 0 0 {name=l14 lab=bothd}
C {lab_pin.sym} 1720 280 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1840 260 0 1 {name=l16 lab=rstb}
T {reset also held while disabled} 1700 310 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=Cw_upr m=1 value=3f}
C {lab_pin.sym} 0 490 0 0 {name=l17 lab=upr}
C {lab_pin.sym} 0 550 0 0 {name=l18 lab=vss}
T {wire estimate} 40 560 0 0 0.2 0.2 {}
C {capa.sym} 420 520 0 0 {name=Cw_dnr m=1 value=3f}
C {lab_pin.sym} 420 490 0 0 {name=l19 lab=dnr}
C {lab_pin.sym} 420 550 0 0 {name=l20 lab=vss}
T {wire estimate} 460 560 0 0 0.2 0.2 {}
C {capa.sym} 840 520 0 0 {name=Cw_bothb m=1 value=2f}
C {lab_pin.sym} 840 490 0 0 {name=l21 lab=bothb}
C {lab_pin.sym} 840 550 0 0 {name=l22 lab=vss}
T {wire estimate} 880 560 0 0 0.2 0.2 {}
C {capa.sym} 1260 520 0 0 {name=Cw_bothd m=1 value=2f}
C {lab_pin.sym} 1260 490 0 0 {name=l23 lab=bothd}
C {lab_pin.sym} 1260 550 0 0 {name=l24 lab=vss}
T {wire estimate} 1300 560 0 0 0.2 0.2 {}
C {capa.sym} 1680 520 0 0 {name=Cw_rstb m=1 value=3f}
C {lab_pin.sym} 1680 490 0 0 {name=l25 lab=rstb}
C {lab_pin.sym} 1680 550 0 0 {name=l26 lab=vss}
T {wire estimate} 1720 560 0 0 0.2 0.2 {}
T {pulse-width discriminators} 0 720 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 100 1040 0 0 {name=xpuinv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 1040 0 0 {name=l27 lab=upr}
C {lab_pin.sym} 140 1040 0 1 {name=l28 lab=pub}
T {drives the delay line and the gate} 20 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 520 1040 0 0 {name=xpudly1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 1040 0 0 {name=l29 lab=pub}
C {lab_pin.sym} 560 1040 0 1 {name=l30 lab=pug1}
T {kit delay cell, faster at the slow hot corner than at typical} 440 1090 0 0 0.2 0.2 {}
C {capa.sym} 840 1040 0 0 {name=Cw_pug1 m=1 value=1f}
C {lab_pin.sym} 840 1010 0 0 {name=l31 lab=pug1}
C {lab_pin.sym} 840 1070 0 0 {name=l32 lab=vss}
T {wire estimate} 880 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1360 1040 0 0 {name=xpudly2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 1040 0 0 {name=l33 lab=pug1}
C {lab_pin.sym} 1400 1040 0 1 {name=l34 lab=pug2}
T {kit delay cell, faster at the slow hot corner than at typical} 1280 1090 0 0 0.2 0.2 {}
C {capa.sym} 1680 1040 0 0 {name=Cw_pug2 m=1 value=1f}
C {lab_pin.sym} 1680 1010 0 0 {name=l35 lab=pug2}
C {lab_pin.sym} 1680 1070 0 0 {name=l36 lab=vss}
T {wire estimate} 1720 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 1300 0 0 {name=xpudly3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 1300 0 0 {name=l37 lab=pug2}
C {lab_pin.sym} 140 1300 0 1 {name=l38 lab=pug3}
T {kit delay cell, faster at the slow hot corner than at typical} 20 1350 0 0 0.2 0.2 {}
C {capa.sym} 420 1300 0 0 {name=Cw_pug3 m=1 value=1f}
C {lab_pin.sym} 420 1270 0 0 {name=l39 lab=pug3}
C {lab_pin.sym} 420 1330 0 0 {name=l40 lab=vss}
T {wire estimate} 460 1340 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 940 1300 0 0 {name=xpudly4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 1300 0 0 {name=l41 lab=pug3}
C {lab_pin.sym} 980 1300 0 1 {name=l42 lab=pug4}
T {kit delay cell, faster at the slow hot corner than at typical} 860 1350 0 0 0.2 0.2 {}
C {capa.sym} 1260 1300 0 0 {name=Cw_pug4 m=1 value=1f}
C {lab_pin.sym} 1260 1270 0 0 {name=l43 lab=pug4}
C {lab_pin.sym} 1260 1330 0 0 {name=l44 lab=vss}
T {wire estimate} 1300 1340 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1780 1300 0 0 {name=xpudly5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 1300 0 0 {name=l45 lab=pug4}
C {lab_pin.sym} 1820 1300 0 1 {name=l46 lab=pug5}
T {kit delay cell, faster at the slow hot corner than at typical} 1700 1350 0 0 0.2 0.2 {}
C {capa.sym} 0 1560 0 0 {name=Cw_pug5 m=1 value=1f}
C {lab_pin.sym} 0 1530 0 0 {name=l47 lab=pug5}
C {lab_pin.sym} 0 1590 0 0 {name=l48 lab=vss}
T {wire estimate} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=Mpuchg L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l49 lab=pur}
C {lab_pin.sym} 400 1560 0 0 {name=l50 lab=pug5}
C {lab_pin.sym} 440 1530 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 440 1560 0 1 {name=l52 lab=vdd}
T {charge switch, on-resistance small against the resistor} 480 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1560 0 0 {name=Rpu W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1530 0 0 {name=l53 lab=pur}
C {lab_pin.sym} 840 1590 0 0 {name=l54 lab=puc}
C {lab_pin.sym} 820 1560 0 0 {name=l55 lab=vss}
T {with the capacitor, restores the dead zone at the slow hot corner} 880 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=Mpudis L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l56 lab=puc}
C {lab_pin.sym} 1240 1560 0 0 {name=l57 lab=pug5}
C {lab_pin.sym} 1280 1590 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1280 1560 0 1 {name=l59 lab=vss}
T {fast discharge so the next pulse starts from zero} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1560 0 0 {name=Cpu W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 1530 0 0 {name=l60 lab=puc}
C {lab_pin.sym} 1680 1590 0 0 {name=l61 lab=vss}
T {RC stage capacitor, rises with the resistor at the slow corner} 1720 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=Mputhp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l62 lab=pud}
C {lab_pin.sym} -20 1820 0 0 {name=l63 lab=puc}
C {lab_pin.sym} 20 1790 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l65 lab=vdd}
T {threshold inverter at mid supply, twice the nfet} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1820 0 0 {name=Mputhn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l66 lab=pud}
C {lab_pin.sym} 400 1820 0 0 {name=l67 lab=puc}
C {lab_pin.sym} 440 1850 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 440 1820 0 1 {name=l69 lab=vss}
T {threshold inverter, minimum nfet} 480 1860 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 940 1820 0 0 {name=xpugate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 880 1800 0 0 {name=l70 lab=pub}
C {lab_pin.sym} 880 1840 0 0 {name=l71 lab=pud}
C {lab_pin.sym} 1000 1820 0 1 {name=l72 lab=up}
T {passes the part of the pulse after the delay} 860 1870 0 0 0.2 0.2 {}
C {capa.sym} 1260 1820 0 0 {name=Cw_pub m=1 value=2f}
C {lab_pin.sym} 1260 1790 0 0 {name=l73 lab=pub}
C {lab_pin.sym} 1260 1850 0 0 {name=l74 lab=vss}
T {wire estimate} 1300 1860 0 0 0.2 0.2 {}
C {capa.sym} 1680 1820 0 0 {name=Cw_pur m=1 value=2f}
C {lab_pin.sym} 1680 1790 0 0 {name=l75 lab=pur}
C {lab_pin.sym} 1680 1850 0 0 {name=l76 lab=vss}
T {wire estimate} 1720 1860 0 0 0.2 0.2 {}
C {capa.sym} 0 2080 0 0 {name=Cw_puc m=1 value=3f}
C {lab_pin.sym} 0 2050 0 0 {name=l77 lab=puc}
C {lab_pin.sym} 0 2110 0 0 {name=l78 lab=vss}
T {wire estimate} 40 2120 0 0 0.2 0.2 {}
C {capa.sym} 420 2080 0 0 {name=Cw_pud m=1 value=2f}
C {lab_pin.sym} 420 2050 0 0 {name=l79 lab=pud}
C {lab_pin.sym} 420 2110 0 0 {name=l80 lab=vss}
T {wire estimate} 460 2120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 940 2080 0 0 {name=xpdinv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 2080 0 0 {name=l81 lab=dnr}
C {lab_pin.sym} 980 2080 0 1 {name=l82 lab=pdb}
T {drives the delay line and the gate} 860 2130 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1360 2080 0 0 {name=xpddly1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 2080 0 0 {name=l83 lab=pdb}
C {lab_pin.sym} 1400 2080 0 1 {name=l84 lab=pdg1}
T {kit delay cell, faster at the slow hot corner than at typical} 1280 2130 0 0 0.2 0.2 {}
C {capa.sym} 1680 2080 0 0 {name=Cw_pdg1 m=1 value=1f}
C {lab_pin.sym} 1680 2050 0 0 {name=l85 lab=pdg1}
C {lab_pin.sym} 1680 2110 0 0 {name=l86 lab=vss}
T {wire estimate} 1720 2120 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 2340 0 0 {name=xpddly2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 2340 0 0 {name=l87 lab=pdg1}
C {lab_pin.sym} 140 2340 0 1 {name=l88 lab=pdg2}
T {kit delay cell, faster at the slow hot corner than at typical} 20 2390 0 0 0.2 0.2 {}
C {capa.sym} 420 2340 0 0 {name=Cw_pdg2 m=1 value=1f}
C {lab_pin.sym} 420 2310 0 0 {name=l89 lab=pdg2}
C {lab_pin.sym} 420 2370 0 0 {name=l90 lab=vss}
T {wire estimate} 460 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 940 2340 0 0 {name=xpddly3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 2340 0 0 {name=l91 lab=pdg2}
C {lab_pin.sym} 980 2340 0 1 {name=l92 lab=pdg3}
T {kit delay cell, faster at the slow hot corner than at typical} 860 2390 0 0 0.2 0.2 {}
C {capa.sym} 1260 2340 0 0 {name=Cw_pdg3 m=1 value=1f}
C {lab_pin.sym} 1260 2310 0 0 {name=l93 lab=pdg3}
C {lab_pin.sym} 1260 2370 0 0 {name=l94 lab=vss}
T {wire estimate} 1300 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1780 2340 0 0 {name=xpddly4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 2340 0 0 {name=l95 lab=pdg3}
C {lab_pin.sym} 1820 2340 0 1 {name=l96 lab=pdg4}
T {kit delay cell, faster at the slow hot corner than at typical} 1700 2390 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=Cw_pdg4 m=1 value=1f}
C {lab_pin.sym} 0 2570 0 0 {name=l97 lab=pdg4}
C {lab_pin.sym} 0 2630 0 0 {name=l98 lab=vss}
T {wire estimate} 40 2640 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 520 2600 0 0 {name=xpddly5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 2600 0 0 {name=l99 lab=pdg4}
C {lab_pin.sym} 560 2600 0 1 {name=l100 lab=pdg5}
T {kit delay cell, faster at the slow hot corner than at typical} 440 2650 0 0 0.2 0.2 {}
C {capa.sym} 840 2600 0 0 {name=Cw_pdg5 m=1 value=1f}
C {lab_pin.sym} 840 2570 0 0 {name=l101 lab=pdg5}
C {lab_pin.sym} 840 2630 0 0 {name=l102 lab=vss}
T {wire estimate} 880 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2600 0 0 {name=Mpdchg L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 1 {name=l103 lab=pdr}
C {lab_pin.sym} 1240 2600 0 0 {name=l104 lab=pdg5}
C {lab_pin.sym} 1280 2570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1280 2600 0 1 {name=l106 lab=vdd}
T {charge switch, on-resistance small against the resistor} 1320 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2600 0 0 {name=Rpd W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l107 lab=pdr}
C {lab_pin.sym} 1680 2630 0 0 {name=l108 lab=pdc}
C {lab_pin.sym} 1660 2600 0 0 {name=l109 lab=vss}
T {with the capacitor, restores the dead zone at the slow hot corner} 1720 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=Mpddis L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l110 lab=pdc}
C {lab_pin.sym} -20 2860 0 0 {name=l111 lab=pdg5}
C {lab_pin.sym} 20 2890 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l113 lab=vss}
T {fast discharge so the next pulse starts from zero} 60 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2860 0 0 {name=Cpd W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 0 {name=l114 lab=pdc}
C {lab_pin.sym} 420 2890 0 0 {name=l115 lab=vss}
T {RC stage capacitor, rises with the resistor at the slow corner} 460 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2860 0 0 {name=Mpdthp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2890 0 1 {name=l116 lab=pdd}
C {lab_pin.sym} 820 2860 0 0 {name=l117 lab=pdc}
C {lab_pin.sym} 860 2830 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 860 2860 0 1 {name=l119 lab=vdd}
T {threshold inverter at mid supply, twice the nfet} 900 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2860 0 0 {name=Mpdthn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 1 {name=l120 lab=pdd}
C {lab_pin.sym} 1240 2860 0 0 {name=l121 lab=pdc}
C {lab_pin.sym} 1280 2890 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1280 2860 0 1 {name=l123 lab=vss}
T {threshold inverter, minimum nfet} 1320 2900 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1780 2860 0 0 {name=xpdgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1720 2840 0 0 {name=l124 lab=pdb}
C {lab_pin.sym} 1720 2880 0 0 {name=l125 lab=pdd}
C {lab_pin.sym} 1840 2860 0 1 {name=l126 lab=dn}
T {passes the part of the pulse after the delay} 1700 2910 0 0 0.2 0.2 {}
C {capa.sym} 0 3120 0 0 {name=Cw_pdb m=1 value=2f}
C {lab_pin.sym} 0 3090 0 0 {name=l127 lab=pdb}
C {lab_pin.sym} 0 3150 0 0 {name=l128 lab=vss}
T {wire estimate} 40 3160 0 0 0.2 0.2 {}
C {capa.sym} 420 3120 0 0 {name=Cw_pdr m=1 value=2f}
C {lab_pin.sym} 420 3090 0 0 {name=l129 lab=pdr}
C {lab_pin.sym} 420 3150 0 0 {name=l130 lab=vss}
T {wire estimate} 460 3160 0 0 0.2 0.2 {}
C {capa.sym} 840 3120 0 0 {name=Cw_pdc m=1 value=3f}
C {lab_pin.sym} 840 3090 0 0 {name=l131 lab=pdc}
C {lab_pin.sym} 840 3150 0 0 {name=l132 lab=vss}
T {wire estimate} 880 3160 0 0 0.2 0.2 {}
C {capa.sym} 1260 3120 0 0 {name=Cw_pdd m=1 value=2f}
C {lab_pin.sym} 1260 3090 0 0 {name=l133 lab=pdd}
C {lab_pin.sym} 1260 3150 0 0 {name=l134 lab=vss}
T {wire estimate} 1300 3160 0 0 0.2 0.2 {}
C {capa.sym} 1680 3120 0 0 {name=Cw_up m=1 value=5f}
C {lab_pin.sym} 1680 3090 0 0 {name=l135 lab=up}
C {lab_pin.sym} 1680 3150 0 0 {name=l136 lab=vss}
T {route to the pump} 1720 3160 0 0 0.2 0.2 {}
C {capa.sym} 0 3380 0 0 {name=Cw_dn m=1 value=5f}
C {lab_pin.sym} 0 3350 0 0 {name=l137 lab=dn}
C {lab_pin.sym} 0 3410 0 0 {name=l138 lab=vss}
T {route to the pump} 40 3420 0 0 0.2 0.2 {}
T {seen catcher} 0 3580 0 0 0.4 0.4 {}
C {sky130_stdcells/or2_1.sym} 100 3900 0 0 {name=xany VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 3880 0 0 {name=l139 lab=up}
C {lab_pin.sym} 40 3920 0 0 {name=l140 lab=dn}
C {lab_pin.sym} 160 3900 0 1 {name=l141 lab=anyp}
T {any passed pulse} 20 3950 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 3900 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 3900 0 0 {name=l142 lab=en}
C {lab_pin.sym} 560 3900 0 1 {name=l143 lab=enb}
T {enable inversion} 440 3950 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 940 3900 0 0 {name=xclr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 880 3880 0 0 {name=l144 lab=clear}
C {lab_pin.sym} 880 3920 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 1000 3900 0 1 {name=l146 lab=clrb}
T {clear or disable resets seen} 860 3950 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1360 3900 0 0 {name=xseen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1270 3880 0 0 {name=l147 lab=anyp}
C {lab_pin.sym} 1270 3900 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1270 3920 0 0 {name=l149 lab=clrb}
C {lab_pin.sym} 1450 3880 0 1 {name=l150 lab=seen}
T {kit flip-flop holds seen until clear} 1280 3950 0 0 0.2 0.2 {}
C {capa.sym} 1680 3900 0 0 {name=Cw_anyp m=1 value=2f}
C {lab_pin.sym} 1680 3870 0 0 {name=l151 lab=anyp}
C {lab_pin.sym} 1680 3930 0 0 {name=l152 lab=vss}
T {wire estimate} 1720 3940 0 0 0.2 0.2 {}
C {capa.sym} 0 4160 0 0 {name=Cw_enb m=1 value=2f}
C {lab_pin.sym} 0 4130 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 0 4190 0 0 {name=l154 lab=vss}
T {wire estimate} 40 4200 0 0 0.2 0.2 {}
C {capa.sym} 420 4160 0 0 {name=Cw_clrb m=1 value=2f}
C {lab_pin.sym} 420 4130 0 0 {name=l155 lab=clrb}
C {lab_pin.sym} 420 4190 0 0 {name=l156 lab=vss}
T {wire estimate} 460 4200 0 0 0.2 0.2 {}
C {capa.sym} 840 4160 0 0 {name=Cw_seen m=1 value=5f}
C {lab_pin.sym} 840 4130 0 0 {name=l157 lab=seen}
C {lab_pin.sym} 840 4190 0 0 {name=l158 lab=vss}
T {route to the logic} 880 4200 0 0 0.2 0.2 {}
