v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -400 -560 0 0 0.6 0.6 {}
T {hold switch drive} -80 -200 0 0 0.4 0.4 {}
T {hold switch} 340 -200 0 0 0.4 0.4 {}
T {zero resistor and capacitors} 800 -200 0 0 0.4 0.4 {}
T {preset and tie select} -80 280 0 0 0.4 0.4 {}
T {preset divider} -80 680 0 0 0.4 0.4 {}
T {mid-supply keeper} 260 680 0 0 0.4 0.4 {}
T {tie switch} 640 680 0 0 0.4 0.4 {}
T {estimated wire loads} -80 1260 0 0 0.4 0.4 {}
T {The tie switch joins vctrl to vmid in preset and in hold. The keeper holds vmid near mid-supply
at all times, so the off tie switch and the off hold switch sit between nodes inside the control
window with their gates at the rails, and neither conducts.} 640 1120 0 0 0.25 0.25 {}
N 20 -30 20 30 {lab=holdb}
N -20 -60 -20 60 {lab=hold}
N -60 0 -20 0 {lab=hold}
N 20 0 100 0 {lab=holdb}
N 420 -30 420 -80 {lab=vctrl}
N 580 -30 580 -80 {lab=vctrl}
N 420 -80 580 -80 {lab=vctrl}
N 340 -80 420 -80 {lab=vctrl}
N 420 30 420 80 {lab=vf}
N 580 30 580 80 {lab=vf}
N 420 80 580 80 {lab=vf}
N 580 80 660 80 {lab=vf}
N 820 -80 900 -80 {lab=vf}
N 900 -80 900 -30 {lab=vf}
N 900 -80 1040 -80 {lab=vf}
N 1040 -80 1040 -30 {lab=vf}
N 900 30 900 80 {lab=vc1}
N 900 140 900 180 {lab=vss}
N 1040 30 1040 180 {lab=vss}
N 900 180 1040 180 {lab=vss}
N 20 470 20 530 {lab=presetb}
N -20 440 -20 560 {lab=preset}
N -60 500 -20 500 {lab=preset}
N 20 500 100 500 {lab=presetb}
N 320 470 320 500 {lab=tieb}
N 320 500 320 530 {lab=tieb}
N 320 500 440 500 {lab=tieb}
N 440 500 440 530 {lab=tieb}
N 440 500 520 500 {lab=tieb}
N 720 470 720 530 {lab=tie}
N 680 440 680 560 {lab=tieb}
N 640 500 680 500 {lab=tieb}
N 720 500 800 500 {lab=tie}
N 20 830 20 860 {lab=ptop}
N 20 920 20 950 {lab=vmid}
N 20 950 20 980 {lab=vmid}
N 20 950 120 950 {lab=vmid}
N 20 1040 20 1070 {lab=pbot}
N 300 800 300 860 {lab=vdd}
N 300 920 300 950 {lab=vmid}
N 300 950 300 980 {lab=vmid}
N 300 950 400 950 {lab=vmid}
N 300 1040 300 1100 {lab=vss}
N 720 920 720 870 {lab=vmid}
N 880 920 880 870 {lab=vmid}
N 720 870 880 870 {lab=vmid}
N 640 870 720 870 {lab=vmid}
N 720 980 720 1030 {lab=vctrl}
N 880 980 880 1030 {lab=vctrl}
N 720 1030 880 1030 {lab=vctrl}
N 880 1030 960 1030 {lab=vctrl}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=hold}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Mhip L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mhin L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=hold}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l6 lab=holdb}
T {drives the wide hold switch gate} -80 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mholdn L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=Mholdp L=0.15 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -80 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 660 80 0 1 {name=l8 lab=vf}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=holdb}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l11 lab=hold}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vdd}
T {wide: 0.09 to 0.31 kOhm over the window at tt,} 340 110 0 0 0.2 0.2 {}
T {at most 0.63 kOhm at ss 105 C, against R 3.5 kOhm;} 340 130 0 0 0.2 0.2 {}
T {pfet twice as wide, carries the switch above 1 V} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rz W=1.41 L=14 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 110 0 0 {name=C1 W=30 L=30 MF=55 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C2 W=20 L=20 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l13 lab=vf}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 900 80 0 0 {name=l15 lab=vc1}
C {lab_pin.sym} 900 180 0 0 {name=l16 lab=vss}
T {Rz 3.5 kOhm zero of the loop} 1100 -60 0 0 0.2 0.2 {}
T {C1 100 pF integrating capacitor} 1100 -40 0 0 0.2 0.2 {}
T {C2 4 pF ripple capacitor} 1100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mpip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=Mpin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 500 0 0 {name=l17 lab=preset}
C {lab_pin.sym} 20 410 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 590 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 100 500 0 1 {name=l22 lab=presetb}
T {minimum, drives one switch gate} -80 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 380 0 0 {name=Mtpa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=Mtpb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=Mtna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 0 {name=Mtnb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 380 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 320 410 0 1 {name=l25 lab=tiestack}
C {lab_pin.sym} 320 440 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 280 380 0 0 {name=l27 lab=preset}
C {lab_pin.sym} 280 440 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 280 560 0 0 {name=l29 lab=preset}
C {lab_pin.sym} 400 560 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 320 590 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 560 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 440 590 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 440 560 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l35 lab=tieb}
T {minimum, static select logic} 260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=Mtip L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=Mtin L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 500 0 0 {name=l36 lab=tieb}
C {lab_pin.sym} 720 410 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 720 440 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 720 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 560 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=l41 lab=tie}
T {minimum, drives one switch gate} 620 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mpre_top L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 890 0 0 {name=Rpre_top W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 20 1010 0 0 {name=Rpre_bot W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mpre_bot L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l44 lab=presetb}
C {lab_pin.sym} 0 890 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 0 1010 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 120 950 0 1 {name=l47 lab=vmid}
C {lab_pin.sym} 20 830 0 1 {name=l76 lab=ptop}
C {lab_pin.sym} 20 1070 0 1 {name=l77 lab=pbot}
C {lab_pin.sym} -20 1100 0 0 {name=l48 lab=preset}
C {lab_pin.sym} 20 1100 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l50 lab=vss}
T {switches a few hundred Ohm against 7 kOhm} -80 1150 0 0 0.2 0.2 {}
T {7 kOhm each side, 3.5 kOhm to mid-supply} -80 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 890 0 0 {name=Rkeep_top W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 1010 0 0 {name=Rkeep_bot W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 800 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 280 890 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 280 1010 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 400 950 0 1 {name=l54 lab=vmid}
C {lab_pin.sym} 300 1100 0 0 {name=l55 lab=vss}
T {L 500 each side, 1.8 uA at tt} 260 1150 0 0 0.2 0.2 {}
T {holds vmid against the off preset switches} 260 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 950 0 0 {name=Mtien L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 950 0 0 {name=Mtiep L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 870 0 0 {name=l56 lab=vmid}
C {lab_pin.sym} 960 1030 0 1 {name=l57 lab=vctrl}
C {lab_pin.sym} 680 950 0 0 {name=l58 lab=tie}
C {lab_pin.sym} 720 950 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 840 950 0 0 {name=l60 lab=tieb}
C {lab_pin.sym} 880 950 0 1 {name=l61 lab=vdd}
T {0.7 kOhm at tt, 1.4 kOhm at ss 105 C, against the 3.5 kOhm divider;} 640 1060 0 0 0.2 0.2 {}
T {preset reaches 95 % at 4.2 us at ss 105 C from 0 V} 640 1080 0 0 0.2 0.2 {}
C {capa.sym} -40 1380 0 0 {name=Cw_vf m=1 value=5f}
C {lab_pin.sym} -40 1350 0 0 {name=l62 lab=vf}
C {lab_pin.sym} -40 1410 0 0 {name=l63 lab=vss}
C {capa.sym} 100 1380 0 0 {name=Cw_vc1 m=1 value=5f}
C {lab_pin.sym} 100 1350 0 0 {name=l64 lab=vc1}
C {lab_pin.sym} 100 1410 0 0 {name=l65 lab=vss}
C {capa.sym} 240 1380 0 0 {name=Cw_vmid m=1 value=3f}
C {lab_pin.sym} 240 1350 0 0 {name=l66 lab=vmid}
C {lab_pin.sym} 240 1410 0 0 {name=l67 lab=vss}
C {capa.sym} 380 1380 0 0 {name=Cw_holdb m=1 value=2f}
C {lab_pin.sym} 380 1350 0 0 {name=l68 lab=holdb}
C {lab_pin.sym} 380 1410 0 0 {name=l69 lab=vss}
C {capa.sym} 520 1380 0 0 {name=Cw_presetb m=1 value=2f}
C {lab_pin.sym} 520 1350 0 0 {name=l70 lab=presetb}
C {lab_pin.sym} 520 1410 0 0 {name=l71 lab=vss}
C {capa.sym} 660 1380 0 0 {name=Cw_tie m=1 value=2f}
C {lab_pin.sym} 660 1350 0 0 {name=l72 lab=tie}
C {lab_pin.sym} 660 1410 0 0 {name=l73 lab=vss}
C {capa.sym} 800 1380 0 0 {name=Cw_tieb m=1 value=2f}
C {lab_pin.sym} 800 1350 0 0 {name=l74 lab=tieb}
C {lab_pin.sym} 800 1410 0 0 {name=l75 lab=vss}
T {a few fF of routing each} -80 1450 0 0 0.2 0.2 {}
