v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring bias} -400 -520 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vctrl}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ibias}
T {constant-gm reference} 0 -120 0 0 0.4 0.4 {}
N 100 70 180 70 {lab=vdd}
N 180 70 420 70 {lab=vdd}
N 420 70 560 70 {lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 1 {name=MP1 L=1.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=vdd}
T {mirror, long for matching, low threshold for headroom at slow and cold corners} -200 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MP2 L=1.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l3 lab=vdd}
T {mirror diode, same as its twin} 300 20 0 0 0.2 0.2 {}
N 220 100 360 100 {lab=pb}
N 360 100 380 100 {lab=pb}
N 360 100 360 160 {lab=pb}
N 420 130 420 160 {lab=pb}
N 360 160 420 160 {lab=pb}
N 420 160 490 160 {lab=pb}
N 490 160 560 160 {lab=pb}
N 560 130 560 160 {lab=pb}
N 420 160 420 270 {lab=pb}
N 560 160 620 160 {lab=pb}
C {lab_pin.sym} 620 160 0 1 {name=l102 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=MOFF1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 100 0 0 {name=l4 lab=en}
C {lab_pin.sym} 560 100 0 1 {name=l5 lab=vdd}
T {turns the mirrors off while disabled} 480 20 0 0 0.2 0.2 {}
C {capa.sym} 490 190 0 0 {name=Cw_pb m=1 value=3f}
C {lab_pin.sym} 490 220 0 0 {name=l6 lab=vss}
T {wire estimate} 510 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 1 {name=MN1 L=1.0 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 330 0 0 {name=l8 lab=vss}
T {unit device, long for matching} 80 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2 L=1.0 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 300 0 1 {name=l9 lab=vss}
T {four units, sets gm with RS} 460 280 0 0 0.2 0.2 {}
N 180 130 180 200 {lab=nb}
N 180 200 180 270 {lab=nb}
N 180 200 240 200 {lab=nb}
N 240 200 240 300 {lab=nb}
N 220 300 240 300 {lab=nb}
N 240 300 380 300 {lab=nb}
N 60 200 120 200 {lab=nb}
N 120 200 180 200 {lab=nb}
N 60 270 60 200 {lab=nb}
N 60 200 0 200 {lab=nb}
C {lab_pin.sym} 0 200 0 0 {name=l103 lab=nb}
C {capa.sym} 120 170 2 0 {name=Cw_nb m=1 value=3f}
C {lab_pin.sym} 120 140 0 0 {name=l10 lab=vss}
T {wire estimate} 100 150 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 300 0 0 {name=MOFF2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 60 300 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 60 330 0 1 {name=l13 lab=vss}
T {turns the reference off while disabled} 0 330 0 1 0.2 0.2 {}
N 420 330 420 350 {lab=ns}
N 420 350 420 370 {lab=ns}
N 420 350 500 350 {lab=ns}
C {capa.sym} 500 380 0 0 {name=Cw_ns m=1 value=3f}
C {lab_pin.sym} 500 410 0 0 {name=l14 lab=vss}
T {wire estimate} 520 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 400 0 0 {name=RS W=0.69 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 400 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l16 lab=vss}
T {sets the reference gm, wide for matching} 460 440 0 0 0.2 0.2 {}
T {start-up} 680 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MSU1 L=8.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l19 lab=enb}
T {long and weak, about a microampere when enabled} 770 80 0 0 0.2 0.2 {}
N 720 130 720 200 {lab=sx}
N 720 200 720 270 {lab=sx}
N 720 200 880 200 {lab=sx}
N 880 200 880 270 {lab=sx}
N 880 200 960 200 {lab=sx}
N 960 200 1000 200 {lab=sx}
N 1000 200 1000 300 {lab=sx}
N 1000 300 1040 300 {lab=sx}
C {capa.sym} 960 170 2 0 {name=Cw_sx m=1 value=3f}
C {lab_pin.sym} 960 140 0 0 {name=l20 lab=vss}
T {wire estimate} 980 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MSU2 L=1.0 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 720 300 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 720 330 0 1 {name=l23 lab=vss}
T {outruns the pull-up once the reference runs} 620 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 300 0 0 {name=MSU4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 300 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 880 300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 880 330 0 1 {name=l26 lab=vss}
T {holds the start-up gate low while disabled} 840 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 300 0 0 {name=MSU3 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 270 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 1080 300 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1080 330 0 1 {name=l29 lab=vss}
T {pulls the mirror gate down until the loop starts} 1120 290 0 0 0.2 0.2 {}
T {control pair and mirror outputs} 0 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 700 0 0 {name=MPD L=1.0 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 120 700 0 1 {name=l31 lab=vdd}
T {pair output diode, wide to keep the pair out of triode} 40 690 0 1 0.2 0.2 {}
N 80 700 60 700 {lab=pd}
N 60 700 60 750 {lab=pd}
N 60 750 120 750 {lab=pd}
N 120 730 120 750 {lab=pd}
N 120 750 120 770 {lab=pd}
N 120 750 260 750 {lab=pd}
N 260 750 480 750 {lab=pd}
N 480 750 540 750 {lab=pd}
N 540 750 540 700 {lab=pd}
N 540 700 580 700 {lab=pd}
N 260 730 260 750 {lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 240 700 0 0 {name=MPDOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 260 700 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l34 lab=en}
T {defines the diode while disabled} 200 630 0 0 0.2 0.2 {}
C {capa.sym} 480 720 2 0 {name=Cw_pd m=1 value=3f}
C {lab_pin.sym} 480 690 0 0 {name=l35 lab=vss}
T {wire estimate} 460 700 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 800 0 0 {name=MCA L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 800 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 120 800 0 1 {name=l37 lab=vss}
T {low threshold, still leaves the tails only 0.15 V} 40 790 0 1 0.2 0.2 {}
N 120 830 120 900 {lab=sa}
N 120 900 120 970 {lab=sa}
N 120 900 200 900 {lab=sa}
N 200 900 270 900 {lab=sa}
C {capa.sym} 200 870 2 0 {name=Cw_sa m=1 value=3f}
C {lab_pin.sym} 200 840 0 0 {name=l38 lab=vss}
T {wire estimate} 220 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 270 930 0 0 {name=RDEG W=1.41 L=14.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 930 0 0 {name=l39 lab=vss}
T {degeneration sets the pair gain and its linear range} 140 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MCB L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l41 lab=vmid}
C {lab_pin.sym} 420 800 0 1 {name=l42 lab=vss}
T {same as its twin} 460 810 0 0 0.2 0.2 {}
N 420 830 420 960 {lab=sb}
N 420 960 420 970 {lab=sb}
N 270 960 340 960 {lab=sb}
N 340 960 420 960 {lab=sb}
C {capa.sym} 340 930 2 0 {name=Cw_sb m=1 value=3f}
C {lab_pin.sym} 340 900 0 1 {name=l43 lab=vss}
T {wire estimate} 300 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MNTA L=1.0 W=36 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1000 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 120 1000 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 120 1030 0 1 {name=l46 lab=vss}
T {nine units; in triode, drain at 0.15 V at vctrl 0.85 V, tt} 40 990 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNTB L=1.0 W=36 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 420 1000 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 420 1030 0 1 {name=l49 lab=vss}
T {nine units; in triode, drain at 0.15 V at vctrl 0.85 V, tt} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MPO L=1.0 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 620 700 0 1 {name=l51 lab=vdd}
T {twice the diode, 170 uA of the vbn current at vctrl 0.85 V, tt} 540 630 0 0 0.2 0.2 {}
N 620 730 620 800 {lab=vbn}
N 620 800 620 850 {lab=vbn}
N 620 850 620 870 {lab=vbn}
N 560 850 620 850 {lab=vbn}
N 560 850 560 900 {lab=vbn}
N 560 900 580 900 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MND L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 900 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 620 930 0 1 {name=l53 lab=vss}
T {vbn diode, about a tenth of a ring starve device} 560 950 0 0 0.2 0.2 {}
N 620 800 920 800 {lab=vbn}
N 920 730 920 800 {lab=vbn}
N 920 800 920 870 {lab=vbn}
N 920 800 1000 800 {lab=vbn}
N 1000 800 1060 800 {lab=vbn}
C {lab_pin.sym} 1060 800 0 1 {name=l54 lab=vbn}
C {capa.sym} 1000 830 0 0 {name=Cw_vbn m=1 value=3f}
C {lab_pin.sym} 1000 860 0 0 {name=l55 lab=vss}
T {wire estimate} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=MP3 L=1.0 W=24.0 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 920 700 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 880 700 0 0 {name=l58 lab=pb}
T {six units, 58 uA: only 26 % of the vbn current at vctrl 0.85 V, tt (85 % planned)} 840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 920 900 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 920 930 0 1 {name=l61 lab=vss}
T {holds vbn low while disabled} 960 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 700 0 0 {name=MP5 L=1.0 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1120 700 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l64 lab=pb}
T {one unit, 10.8 uA for the gm pump at tt} 1060 630 0 0 0.2 0.2 {}
N 1120 730 1120 760 {lab=ibias}
C {lab_pin.sym} 1120 760 0 1 {name=l65 lab=ibias}
C {sky130_fd_pr/res_high_po.sym} 1500 700 0 0 {name=RM1 W=0.35 L=63.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 670 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1480 700 0 0 {name=l67 lab=vss}
T {divider top, puts vmid at the window centre} 1540 690 0 0 0.2 0.2 {}
N 1500 730 1500 750 {lab=vmid}
N 1500 750 1500 770 {lab=vmid}
N 1500 750 1580 750 {lab=vmid}
N 1580 750 1640 750 {lab=vmid}
C {lab_pin.sym} 1640 750 0 1 {name=l68 lab=vmid}
C {capa.sym} 1580 780 0 0 {name=Cw_vmid m=1 value=3f}
C {lab_pin.sym} 1580 810 0 0 {name=l69 lab=vss}
T {wire estimate} 1600 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=RM2 W=0.35 L=57.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 800 0 0 {name=l70 lab=vss}
T {divider bottom, long for a low divider current} 1440 790 0 1 0.2 0.2 {}
N 1500 830 1500 850 {lab=vmidb}
N 1500 850 1500 870 {lab=vmidb}
N 1500 850 1660 850 {lab=vmidb}
C {capa.sym} 1660 880 0 0 {name=Cw_vmidb m=1 value=3f}
C {lab_pin.sym} 1660 910 0 0 {name=l71 lab=vss}
T {wire estimate} 1680 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 900 0 0 {name=MMID L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 900 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1500 900 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1500 930 0 1 {name=l74 lab=vss}
T {opens the divider while disabled} 1420 890 0 1 0.2 0.2 {}
T {ring bias outputs} 1780 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 700 0 0 {name=MPSR L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 670 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1920 700 0 1 {name=l76 lab=vdd}
T {replica pull-up starve, 1/40 of a ring half-stage (2 x 80 um), so the ring pull-up leads enough that the common-mode state cannot hold at start} 1960 690 0 0 0.2 0.2 {}
N 1920 730 1920 750 {lab=r1}
N 1920 750 1920 770 {lab=r1}
C {lab_pin.sym} 1920 750 0 0 {name=l77 lab=r1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 800 0 0 {name=MPR L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 800 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1920 800 0 1 {name=l79 lab=vdd}
T {replica inverter pfet, held on, wider than scale so the starves set the current} 1960 790 0 0 0.2 0.2 {}
N 1920 830 1920 850 {lab=vbp}
N 1920 850 1920 870 {lab=vbp}
N 1800 850 1920 850 {lab=vbp}
N 1800 700 1800 850 {lab=vbp}
N 1800 700 1880 700 {lab=vbp}
N 1920 850 2400 850 {lab=vbp}
N 2400 850 2520 850 {lab=vbp}
N 2520 850 2600 850 {lab=vbp}
N 2520 830 2520 850 {lab=vbp}
C {lab_pin.sym} 2600 850 0 1 {name=l80 lab=vbp}
C {capa.sym} 2400 880 0 0 {name=Cw_vbp m=1 value=3f}
C {lab_pin.sym} 2400 910 0 0 {name=l81 lab=vss}
T {wire estimate} 2420 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 900 0 0 {name=MNR L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 900 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1920 900 0 1 {name=l83 lab=vss}
T {replica inverter nfet, wider than scale, opens the replica while disabled} 1960 890 0 0 0.2 0.2 {}
N 1920 930 1920 950 {lab=r3}
N 1920 950 1920 970 {lab=r3}
C {lab_pin.sym} 1920 950 0 0 {name=l84 lab=r3}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1000 0 0 {name=MNSR L=0.5 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1000 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1920 1000 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1920 1030 0 1 {name=l87 lab=vss}
T {replica pull-down starve, 1/19 of a ring starve} 1960 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MPOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2520 800 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2480 800 0 0 {name=l90 lab=en}
T {holds vbp high while disabled} 2560 790 0 0 0.2 0.2 {}
T {enable} 0 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MENP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 120 1300 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1400 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 120 1430 0 1 {name=l94 lab=vss}
N 80 1300 60 1300 {lab=en}
N 60 1300 60 1350 {lab=en}
N 60 1350 60 1400 {lab=en}
N 60 1400 80 1400 {lab=en}
N 60 1350 20 1350 {lab=en}
C {lab_pin.sym} 20 1350 0 0 {name=l95 lab=en}
N 120 1330 120 1350 {lab=enb}
N 120 1350 120 1370 {lab=enb}
N 120 1350 200 1350 {lab=enb}
N 200 1350 260 1350 {lab=enb}
C {lab_pin.sym} 260 1350 0 1 {name=l96 lab=enb}
C {capa.sym} 200 1380 0 0 {name=Cw_enb m=1 value=3f}
C {lab_pin.sym} 200 1410 0 0 {name=l97 lab=vss}
T {wire estimate} 220 1390 0 0 0.2 0.2 {}
T {enable inverter} 40 1210 0 0 0.2 0.2 {}
T {replica wire loads} 600 1200 0 0 0.4 0.4 {}
C {capa.sym} 600 1330 0 0 {name=Cw_r1 m=1 value=3f}
C {lab_pin.sym} 600 1300 0 0 {name=l98 lab=r1}
C {lab_pin.sym} 600 1360 0 0 {name=l99 lab=vss}
T {wire estimate} 620 1340 0 0 0.2 0.2 {}
C {capa.sym} 800 1330 0 0 {name=Cw_r3 m=1 value=3f}
C {lab_pin.sym} 800 1300 0 0 {name=l100 lab=r3}
C {lab_pin.sym} 800 1360 0 0 {name=l101 lab=vss}
T {wire estimate} 820 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 350 0 1 {name=l104 lab=ns}
C {lab_pin.sym} 540 750 0 1 {name=l105 lab=pd}
C {lab_pin.sym} 270 900 0 1 {name=l106 lab=sa}
C {lab_pin.sym} 340 960 0 1 {name=l107 lab=sb}
C {lab_pin.sym} 1000 200 0 1 {name=l108 lab=sx}
C {lab_pin.sym} 1660 850 0 1 {name=l109 lab=vmidb}
