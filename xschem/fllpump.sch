v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Frequency-locked loop pump} -400 -520 0 0 0.6 0.6 {}
T {Drawn by xschem/draw/fllpump.py; edit the script, not this file} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=up}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=dn}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vctrl}
T {enable and switch drive} 0 -60 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 100 260 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 260 0 0 {name=l1 lab=en}
C {lab_pin.sym} 140 260 0 1 {name=l2 lab=enb}
T {enable inversion} 20 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 520 260 0 0 {name=xupg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 240 0 0 {name=l3 lab=up}
C {lab_pin.sym} 460 280 0 0 {name=l4 lab=en}
C {lab_pin.sym} 580 260 0 1 {name=l5 lab=upgb}
T {source switch on only when enabled} 440 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 940 260 0 0 {name=xdng VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 880 240 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 880 280 0 0 {name=l7 lab=en}
C {lab_pin.sym} 1000 260 0 1 {name=l8 lab=dngb}
T {sink switch on only when enabled} 860 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1360 260 0 0 {name=xdni VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1320 260 0 0 {name=l9 lab=dngb}
C {lab_pin.sym} 1400 260 0 1 {name=l10 lab=dng}
T {sink switch drive} 1280 310 0 0 0.2 0.2 {}
C {capa.sym} 1680 260 0 0 {name=Cw_enb m=1 value=2f}
C {lab_pin.sym} 1680 230 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 1680 290 0 0 {name=l12 lab=vss}
T {wire estimate} 1720 300 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=Cw_upgb m=1 value=2f}
C {lab_pin.sym} 0 490 0 0 {name=l13 lab=upgb}
C {lab_pin.sym} 0 550 0 0 {name=l14 lab=vss}
T {wire estimate} 40 560 0 0 0.2 0.2 {}
C {capa.sym} 420 520 0 0 {name=Cw_dngb m=1 value=1f}
C {lab_pin.sym} 420 490 0 0 {name=l15 lab=dngb}
C {lab_pin.sym} 420 550 0 0 {name=l16 lab=vss}
T {wire estimate} 460 560 0 0 0.2 0.2 {}
C {capa.sym} 840 520 0 0 {name=Cw_dng m=1 value=2f}
C {lab_pin.sym} 840 490 0 0 {name=l17 lab=dng}
C {lab_pin.sym} 840 550 0 0 {name=l18 lab=vss}
T {wire estimate} 880 560 0 0 0.2 0.2 {}
T {resistor reference} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mben L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l19 lab=rtop}
C {lab_pin.sym} -20 1040 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 20 1010 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l22 lab=vdd}
T {reference switch, drop small against the resistor} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1040 0 0 {name=Rref W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1010 0 0 {name=l23 lab=rtop}
C {lab_pin.sym} 420 1070 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 400 1040 0 0 {name=l25 lab=vss}
T {sets 5 uA from the supply less one gate-source voltage} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=Mbdi L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l26 lab=nbias}
C {lab_pin.sym} 820 1040 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 860 1070 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 860 1040 0 1 {name=l29 lab=vss}
T {long diode, 0.2 V overdrive at 5 uA} 900 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=Mboff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l30 lab=nbias}
C {lab_pin.sym} 1240 1040 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 1280 1070 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1280 1040 0 1 {name=l33 lab=vss}
T {holds the mirror off while disabled} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=Mbpm L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l34 lab=pbias}
C {lab_pin.sym} 1660 1040 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 1700 1070 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1700 1040 0 1 {name=l37 lab=vss}
T {copies the reference to the pfet diode, matches the diode} 1740 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mbpd L=2 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l38 lab=pbias}
C {lab_pin.sym} -20 1300 0 0 {name=l39 lab=pbias}
C {lab_pin.sym} 20 1270 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l41 lab=vdd}
T {pfet diode, three times the nfet width for equal overdrive} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=Mbpoff L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l42 lab=pbias}
C {lab_pin.sym} 400 1300 0 0 {name=l43 lab=en}
C {lab_pin.sym} 440 1270 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 440 1300 0 1 {name=l45 lab=vdd}
T {holds the pfet mirror off while disabled} 480 1340 0 0 0.2 0.2 {}
C {capa.sym} 840 1300 0 0 {name=Cw_rtop m=1 value=3f}
C {lab_pin.sym} 840 1270 0 0 {name=l46 lab=rtop}
C {lab_pin.sym} 840 1330 0 0 {name=l47 lab=vss}
T {wire estimate} 880 1340 0 0 0.2 0.2 {}
C {capa.sym} 1260 1300 0 0 {name=Cw_nbias m=1 value=3f}
C {lab_pin.sym} 1260 1270 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 1260 1330 0 0 {name=l49 lab=vss}
T {wire estimate} 1300 1340 0 0 0.2 0.2 {}
C {capa.sym} 1680 1300 0 0 {name=Cw_pbias m=1 value=3f}
C {lab_pin.sym} 1680 1270 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1680 1330 0 0 {name=l51 lab=vss}
T {wire estimate} 1720 1340 0 0 0.2 0.2 {}
T {current sources and switches} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=Mpsrc L=2 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l52 lab=ps}
C {lab_pin.sym} -20 1820 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 20 1790 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l55 lab=vdd}
T {source mirror, long for output resistance with 0.5 V headroom} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=Mpsw L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1850 0 1 {name=l56 lab=vctrl}
C {lab_pin.sym} 400 1820 0 0 {name=l57 lab=upgb}
C {lab_pin.sym} 440 1790 0 1 {name=l58 lab=ps}
C {lab_pin.sym} 440 1820 0 1 {name=l59 lab=vdd}
T {source switch, long channel for low leakage at 105 C} 480 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=Mnsw L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l60 lab=vctrl}
C {lab_pin.sym} 820 1820 0 0 {name=l61 lab=dng}
C {lab_pin.sym} 860 1850 0 1 {name=l62 lab=ns}
C {lab_pin.sym} 860 1820 0 1 {name=l63 lab=vss}
T {sink switch, long channel for low leakage at 105 C} 900 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=Mnsrc L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l64 lab=ns}
C {lab_pin.sym} 1240 1820 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 1280 1850 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1280 1820 0 1 {name=l67 lab=vss}
T {sink mirror, long for output resistance down to 0.5 V} 1320 1860 0 0 0.2 0.2 {}
C {capa.sym} 1680 1820 0 0 {name=Cw_ps m=1 value=2f}
C {lab_pin.sym} 1680 1790 0 0 {name=l68 lab=ps}
C {lab_pin.sym} 1680 1850 0 0 {name=l69 lab=vss}
T {wire estimate} 1720 1860 0 0 0.2 0.2 {}
C {capa.sym} 0 2080 0 0 {name=Cw_ns m=1 value=2f}
C {lab_pin.sym} 0 2050 0 0 {name=l70 lab=ns}
C {lab_pin.sym} 0 2110 0 0 {name=l71 lab=vss}
T {wire estimate} 40 2120 0 0 0.2 0.2 {}
C {capa.sym} 420 2080 0 0 {name=Cw_vctrl m=1 value=5f}
C {lab_pin.sym} 420 2050 0 0 {name=l72 lab=vctrl}
C {lab_pin.sym} 420 2110 0 0 {name=l73 lab=vss}
T {route to the filter} 460 2120 0 0 0.2 0.2 {}
