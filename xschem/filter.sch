v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -400 -520 0 0 0.6 0.6 {}
T {Drawn by xschem/draw/filter.py; edit the script, not this file} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=hold}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=preset}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mhin L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=holdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {drives the wide hold switch gate} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=Mhip L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=holdb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {drives the wide hold switch gate} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mpin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=presetb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=preset}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {minimum size, static} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=Mpip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=presetb}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {minimum size, static} 1320 40 0 0 0.2 0.2 {}
T {hold switch} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mholdn L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=vf}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=holdb}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=vctrl}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=vss}
T {wide so the switch stays near 0.3 kOhm against R at mid supply} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=Mholdp L=0.15 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l21 lab=vf}
C {lab_pin.sym} 400 520 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 440 490 0 1 {name=l23 lab=vctrl}
C {lab_pin.sym} 440 520 0 1 {name=l24 lab=vdd}
T {carries the switch above 1 V} 480 560 0 0 0.2 0.2 {}
T {filter} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=Rz W=1.41 L=14.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l25 lab=vf}
C {lab_pin.sym} 0 1070 0 0 {name=l26 lab=vc1}
C {lab_pin.sym} -20 1040 0 0 {name=l27 lab=vss}
T {3.5 kOhm} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1040 0 0 {name=C1 W=30 L=30 MF=55 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l28 lab=vc1}
C {lab_pin.sym} 420 1070 0 0 {name=l29 lab=vss}
T {100 pF in 1.8 pF units} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1040 0 0 {name=C2 W=20 L=20 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1010 0 0 {name=l30 lab=vf}
C {lab_pin.sym} 840 1070 0 0 {name=l31 lab=vss}
T {4 pF in 0.8 pF units} 880 1080 0 0 0.2 0.2 {}
T {preset divider} 0 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=Mpre_top L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l32 lab=ptop}
C {lab_pin.sym} -20 1560 0 0 {name=l33 lab=presetb}
C {lab_pin.sym} 20 1530 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l35 lab=vdd}
T {divider draws current only in preset} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1560 0 0 {name=Rpre_top W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1530 0 0 {name=l36 lab=ptop}
C {lab_pin.sym} 420 1590 0 0 {name=l37 lab=pmid}
C {lab_pin.sym} 400 1560 0 0 {name=l38 lab=vss}
T {6 kOhm each side, presets C1 within a few us} 460 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1560 0 0 {name=Rpre_bot W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1530 0 0 {name=l39 lab=pmid}
C {lab_pin.sym} 840 1590 0 0 {name=l40 lab=pbot}
C {lab_pin.sym} 820 1560 0 0 {name=l41 lab=vss}
T {6 kOhm each side, presets C1 within a few us} 880 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=Mpre_bot L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l42 lab=pbot}
C {lab_pin.sym} 1240 1560 0 0 {name=l43 lab=preset}
C {lab_pin.sym} 1280 1590 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1280 1560 0 1 {name=l45 lab=vss}
T {divider draws current only in preset} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=Mpren L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l46 lab=vctrl}
C {lab_pin.sym} 1660 1560 0 0 {name=l47 lab=preset}
C {lab_pin.sym} 1700 1590 0 1 {name=l48 lab=pmid}
C {lab_pin.sym} 1700 1560 0 1 {name=l49 lab=vss}
T {about 1 kOhm, small against the divider} 1740 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=Mprep L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l50 lab=vctrl}
C {lab_pin.sym} -20 1820 0 0 {name=l51 lab=presetb}
C {lab_pin.sym} 20 1790 0 1 {name=l52 lab=pmid}
C {lab_pin.sym} 20 1820 0 1 {name=l53 lab=vdd}
T {about 1 kOhm, small against the divider} 60 1860 0 0 0.2 0.2 {}
T {wire loads} 0 2020 0 0 0.4 0.4 {}
C {capa.sym} 0 2340 0 0 {name=Cw_vf m=1 value=5f}
C {lab_pin.sym} 0 2310 0 0 {name=l54 lab=vf}
C {lab_pin.sym} 0 2370 0 0 {name=l55 lab=vss}
T {wire estimate} 40 2380 0 0 0.2 0.2 {}
C {capa.sym} 420 2340 0 0 {name=Cw_vc1 m=1 value=5f}
C {lab_pin.sym} 420 2310 0 0 {name=l56 lab=vc1}
C {lab_pin.sym} 420 2370 0 0 {name=l57 lab=vss}
T {wire estimate} 460 2380 0 0 0.2 0.2 {}
C {capa.sym} 840 2340 0 0 {name=Cw_pmid m=1 value=2f}
C {lab_pin.sym} 840 2310 0 0 {name=l58 lab=pmid}
C {lab_pin.sym} 840 2370 0 0 {name=l59 lab=vss}
T {wire estimate} 880 2380 0 0 0.2 0.2 {}
C {capa.sym} 1260 2340 0 0 {name=Cw_holdb m=1 value=2f}
C {lab_pin.sym} 1260 2310 0 0 {name=l60 lab=holdb}
C {lab_pin.sym} 1260 2370 0 0 {name=l61 lab=vss}
T {wire estimate} 1300 2380 0 0 0.2 0.2 {}
C {capa.sym} 1680 2340 0 0 {name=Cw_presetb m=1 value=2f}
C {lab_pin.sym} 1680 2310 0 0 {name=l62 lab=presetb}
C {lab_pin.sym} 1680 2370 0 0 {name=l63 lab=vss}
T {wire estimate} 1720 2380 0 0 0.2 0.2 {}
