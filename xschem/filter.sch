v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -300 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 120 0 0 {name=p4 lab=hold}
C {ipin.sym} -300 160 0 0 {name=p5 lab=preset}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mhin L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 80 200 0 0 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {drives the wide hold switch gate} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=Mhip L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 200 0 0 {name=l6 sig_type=std_logic lab=hold}
C {lab_pin.sym} 680 230 0 1 {name=l7 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 680 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {drives the wide hold switch gate} 720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 200 0 0 {name=Mpin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 170 0 1 {name=l9 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1200 200 0 0 {name=l10 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1240 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum size, static} 1280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 200 0 0 {name=Mpip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 200 0 0 {name=l14 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1800 230 0 1 {name=l15 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1800 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum size, static} 1840 180 0 0 0.2 0.2 {}
T {hold switch} 2280 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=Mholdn L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l17 sig_type=std_logic lab=vf}
C {lab_pin.sym} 2880 200 0 0 {name=l18 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2920 230 0 1 {name=l19 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2920 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wide so the switch stays near 0.3 kOhm against R at mid supply} 2960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=Mholdp L=0.15 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l21 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 460 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 490 0 1 {name=l23 sig_type=std_logic lab=vf}
C {lab_pin.sym} 120 460 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {carries the switch above 1 V} 160 440 0 0 0.2 0.2 {}
T {filter} 600 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 460 0 0 {name=Rz W=1.41 L=14.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 430 0 1 {name=l25 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1220 490 0 1 {name=l26 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1200 460 0 0 {name=l27 sig_type=std_logic lab=vss}
T {3.5 kOhm} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 460 0 0 {name=C1 W=30 L=30 MF=55 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1780 430 0 1 {name=l28 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1780 490 0 1 {name=l29 sig_type=std_logic lab=vss}
T {100 pF in 1.8 pF units} 1820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 460 0 0 {name=C2 W=20 L=20 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2340 430 0 1 {name=l30 sig_type=std_logic lab=vf}
C {lab_pin.sym} 2340 490 0 1 {name=l31 sig_type=std_logic lab=vss}
T {4 pF in 0.8 pF units} 2380 440 0 0 0.2 0.2 {}
T {preset divider} 2840 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 720 0 0 {name=Mpre_top L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 720 0 0 {name=l33 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 120 750 0 1 {name=l34 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 120 720 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {divider draws current only in preset} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 720 0 0 {name=Rpre_top W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 690 0 1 {name=l36 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 660 750 0 1 {name=l37 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 640 720 0 0 {name=l38 sig_type=std_logic lab=vss}
T {6 kOhm each side, presets C1 within a few us} 700 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 720 0 0 {name=Rpre_bot W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 690 0 1 {name=l39 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1220 750 0 1 {name=l40 sig_type=std_logic lab=pbot}
C {lab_pin.sym} 1200 720 0 0 {name=l41 sig_type=std_logic lab=vss}
T {6 kOhm each side, presets C1 within a few us} 1260 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 720 0 0 {name=Mpre_bot L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 1 {name=l42 sig_type=std_logic lab=pbot}
C {lab_pin.sym} 1760 720 0 0 {name=l43 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1800 750 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 720 0 1 {name=l45 sig_type=std_logic lab=vss}
T {divider draws current only in preset} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 720 0 0 {name=Mpren L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 690 0 1 {name=l46 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2320 720 0 0 {name=l47 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2360 750 0 1 {name=l48 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 2360 720 0 1 {name=l49 sig_type=std_logic lab=vss}
T {about 1 kOhm, small against the divider} 2400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 720 0 0 {name=Mprep L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 690 0 1 {name=l50 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 2880 720 0 0 {name=l51 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 2920 750 0 1 {name=l52 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2920 720 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {about 1 kOhm, small against the divider} 2960 700 0 0 0.2 0.2 {}
T {wire loads} 40 940 0 0 0.2 0.2 {}
C {capa.sym} 660 980 0 0 {name=Cw_vf value=5f}
C {lab_pin.sym} 660 950 0 1 {name=l54 sig_type=std_logic lab=vf}
C {lab_pin.sym} 660 1010 0 1 {name=l55 sig_type=std_logic lab=vss}
T {wire estimate} 700 960 0 0 0.2 0.2 {}
C {capa.sym} 1220 980 0 0 {name=Cw_vc1 value=5f}
C {lab_pin.sym} 1220 950 0 1 {name=l56 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1220 1010 0 1 {name=l57 sig_type=std_logic lab=vss}
T {wire estimate} 1260 960 0 0 0.2 0.2 {}
C {capa.sym} 1780 980 0 0 {name=Cw_pmid value=2f}
C {lab_pin.sym} 1780 950 0 1 {name=l58 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1780 1010 0 1 {name=l59 sig_type=std_logic lab=vss}
T {wire estimate} 1820 960 0 0 0.2 0.2 {}
C {capa.sym} 2340 980 0 0 {name=Cw_holdb value=2f}
C {lab_pin.sym} 2340 950 0 1 {name=l60 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2340 1010 0 1 {name=l61 sig_type=std_logic lab=vss}
T {wire estimate} 2380 960 0 0 0.2 0.2 {}
C {capa.sym} 2900 980 0 0 {name=Cw_presetb value=2f}
C {lab_pin.sym} 2900 950 0 1 {name=l62 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 2900 1010 0 1 {name=l63 sig_type=std_logic lab=vss}
T {wire estimate} 2940 960 0 0 0.2 0.2 {}
