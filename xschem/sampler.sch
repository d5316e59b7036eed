v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector sampler} -400 -520 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=samp}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=sampb}
C {opin.sym} -400 -120 0 0 {name=p8 lab=holdp}
C {opin.sym} -400 -80 0 0 {name=p9 lab=holdn}
T {tap receivers} 0 -40 0 0 0.4 0.4 {}
N 0 40 1320 40 {lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=l1 lab=vdd}
N 0 280 1380 280 {lab=vss}
C {lab_pin.sym} 0 280 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l3 lab=inp}
N 20 160 80 160 {lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=Mrxpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {standard tap receiver, the ring load} 130 46 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=Mrxpn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l5 lab=vss}
T {standard tap receiver, the ring load} 200 252 0 0 0.2 0.2 {}
N 120 70 120 40 {lab=vdd}
N 120 250 120 280 {lab=vss}
N 80 100 80 160 {lab=inp}
N 80 160 80 220 {lab=inp}
N 120 130 120 160 {lab=rp}
N 120 160 120 190 {lab=rp}
N 120 160 180 160 {lab=rp}
C {lab_wire.sym} 180 160 0 0 {name=l6 lab=rp}
C {capa.sym} 180 190 0 0 {name=Cw_rp m=1 value=2f}
T {wire estimate} 230 182 0 0 0.2 0.2 {}
N 180 220 180 280 {lab=vss}
N 180 160 480 160 {lab=rp}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=Mbfp1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 100 0 1 {name=l7 lab=vdd}
T {three stages match the gates of the reference path} 530 46 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=Mbfp1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l8 lab=vss}
T {three stages match the gates of the reference path} 600 252 0 0 0.2 0.2 {}
N 520 70 520 40 {lab=vdd}
N 520 250 520 280 {lab=vss}
N 480 100 480 160 {lab=rp}
N 480 160 480 220 {lab=rp}
N 520 130 520 160 {lab=bp1}
N 520 160 520 190 {lab=bp1}
N 520 160 580 160 {lab=bp1}
C {lab_wire.sym} 580 160 0 0 {name=l9 lab=bp1}
C {capa.sym} 580 190 0 0 {name=Cw_bp1 m=1 value=2f}
T {wire estimate} 630 182 0 0 0.2 0.2 {}
N 580 220 580 280 {lab=vss}
N 580 160 880 160 {lab=bp1}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=Mbfp2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l10 lab=vdd}
T {three stages match the gates of the reference path} 930 46 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=Mbfp2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l11 lab=vss}
T {three stages match the gates of the reference path} 1000 252 0 0 0.2 0.2 {}
N 920 70 920 40 {lab=vdd}
N 920 250 920 280 {lab=vss}
N 880 100 880 160 {lab=bp1}
N 880 160 880 220 {lab=bp1}
N 920 130 920 160 {lab=bp2}
N 920 160 920 190 {lab=bp2}
N 920 160 980 160 {lab=bp2}
C {lab_wire.sym} 980 160 0 0 {name=l12 lab=bp2}
C {capa.sym} 980 190 0 0 {name=Cw_bp2 m=1 value=2f}
T {wire estimate} 1030 182 0 0 0.2 0.2 {}
N 980 220 980 280 {lab=vss}
N 980 160 1280 160 {lab=bp2}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=Mbfp3p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l13 lab=vdd}
T {three stages match the gates of the reference path} 1330 46 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=Mbfp3n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l14 lab=vss}
T {three stages match the gates of the reference path} 1400 252 0 0 0.2 0.2 {}
N 1320 70 1320 40 {lab=vdd}
N 1320 250 1320 280 {lab=vss}
N 1280 100 1280 160 {lab=bp2}
N 1280 160 1280 220 {lab=bp2}
N 1320 130 1320 160 {lab=bp}
N 1320 160 1320 190 {lab=bp}
N 1320 160 1380 160 {lab=bp}
C {capa.sym} 1380 190 0 0 {name=Cw_bp m=1 value=3f}
T {wire estimate} 1430 182 0 0 0.2 0.2 {}
N 1380 220 1380 280 {lab=vss}
N 1380 160 1440 160 {lab=bp}
C {lab_pin.sym} 1440 160 0 1 {name=l15 lab=bp}
N 0 400 1320 400 {lab=vdd}
C {lab_pin.sym} 0 400 0 0 {name=l16 lab=vdd}
N 0 640 1380 640 {lab=vss}
C {lab_pin.sym} 0 640 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l18 lab=inn}
N 20 520 80 520 {lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=Mrxnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 460 0 1 {name=l19 lab=vdd}
T {standard tap receiver, the ring load} 130 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=Mrxnn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 580 0 1 {name=l20 lab=vss}
T {standard tap receiver, the ring load} 200 612 0 0 0.2 0.2 {}
N 120 430 120 400 {lab=vdd}
N 120 610 120 640 {lab=vss}
N 80 460 80 520 {lab=inn}
N 80 520 80 580 {lab=inn}
N 120 490 120 520 {lab=rn}
N 120 520 120 550 {lab=rn}
N 120 520 180 520 {lab=rn}
C {lab_wire.sym} 180 520 0 0 {name=l21 lab=rn}
C {capa.sym} 180 550 0 0 {name=Cw_rn m=1 value=2f}
T {wire estimate} 230 542 0 0 0.2 0.2 {}
N 180 580 180 640 {lab=vss}
N 180 520 480 520 {lab=rn}
C {sky130_fd_pr/pfet_01v8.sym} 500 460 0 0 {name=Mbfn1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 460 0 1 {name=l22 lab=vdd}
T {three stages match the gates of the reference path} 530 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=Mbfn1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 580 0 1 {name=l23 lab=vss}
T {three stages match the gates of the reference path} 600 612 0 0 0.2 0.2 {}
N 520 430 520 400 {lab=vdd}
N 520 610 520 640 {lab=vss}
N 480 460 480 520 {lab=rn}
N 480 520 480 580 {lab=rn}
N 520 490 520 520 {lab=bn1}
N 520 520 520 550 {lab=bn1}
N 520 520 580 520 {lab=bn1}
C {lab_wire.sym} 580 520 0 0 {name=l24 lab=bn1}
C {capa.sym} 580 550 0 0 {name=Cw_bn1 m=1 value=2f}
T {wire estimate} 630 542 0 0 0.2 0.2 {}
N 580 580 580 640 {lab=vss}
N 580 520 880 520 {lab=bn1}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 0 {name=Mbfn2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 460 0 1 {name=l25 lab=vdd}
T {three stages match the gates of the reference path} 930 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 580 0 0 {name=Mbfn2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 580 0 1 {name=l26 lab=vss}
T {three stages match the gates of the reference path} 1000 612 0 0 0.2 0.2 {}
N 920 430 920 400 {lab=vdd}
N 920 610 920 640 {lab=vss}
N 880 460 880 520 {lab=bn1}
N 880 520 880 580 {lab=bn1}
N 920 490 920 520 {lab=bn2}
N 920 520 920 550 {lab=bn2}
N 920 520 980 520 {lab=bn2}
C {lab_wire.sym} 980 520 0 0 {name=l27 lab=bn2}
C {capa.sym} 980 550 0 0 {name=Cw_bn2 m=1 value=2f}
T {wire estimate} 1030 542 0 0 0.2 0.2 {}
N 980 580 980 640 {lab=vss}
N 980 520 1280 520 {lab=bn2}
C {sky130_fd_pr/pfet_01v8.sym} 1300 460 0 0 {name=Mbfn3p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 460 0 1 {name=l28 lab=vdd}
T {three stages match the gates of the reference path} 1330 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 580 0 0 {name=Mbfn3n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 580 0 1 {name=l29 lab=vss}
T {three stages match the gates of the reference path} 1400 612 0 0 0.2 0.2 {}
N 1320 430 1320 400 {lab=vdd}
N 1320 610 1320 640 {lab=vss}
N 1280 460 1280 520 {lab=bn2}
N 1280 520 1280 580 {lab=bn2}
N 1320 490 1320 520 {lab=bn}
N 1320 520 1320 550 {lab=bn}
N 1320 520 1380 520 {lab=bn}
C {capa.sym} 1380 550 0 0 {name=Cw_bn m=1 value=3f}
T {wire estimate} 1430 542 0 0 0.2 0.2 {}
N 1380 580 1380 640 {lab=vss}
N 1380 520 1440 520 {lab=bn}
C {lab_pin.sym} 1440 520 0 1 {name=l30 lab=bn}
T {enable} 0 760 0 0 0.4 0.4 {}
N 120 870 120 840 {lab=vdd}
C {lab_pin.sym} 120 840 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 900 0 1 {name=l32 lab=vdd}
T {minimum size, static} 215 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1020 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1020 0 1 {name=l33 lab=vss}
T {minimum size, static} 215 1015 0 0 0.2 0.2 {}
N 120 1050 120 1080 {lab=vss}
C {lab_pin.sym} 120 1080 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l35 lab=en}
N 20 960 80 960 {lab=en}
N 80 900 80 960 {lab=en}
N 80 960 80 1020 {lab=en}
N 120 930 120 960 {lab=enb}
N 120 960 120 990 {lab=enb}
N 120 960 220 960 {lab=enb}
C {lab_pin.sym} 220 960 0 1 {name=l36 lab=enb}
T {switch drive gating} 400 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=Mgatenn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l37 lab=en}
C {lab_pin.sym} 520 900 0 1 {name=l38 lab=vss}
T {passes samp while enabled} 430 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1020 0 0 {name=Mgatenp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1020 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 520 1020 0 1 {name=l40 lab=vdd}
T {passes samp while enabled} 430 1065 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 960 0 0 {name=l41 lab=samp}
N 420 960 520 960 {lab=samp}
N 520 930 520 960 {lab=samp}
N 520 960 520 990 {lab=samp}
N 520 870 600 870 {lab=swn}
N 600 870 600 960 {lab=swn}
N 600 960 600 1050 {lab=swn}
N 600 1050 520 1050 {lab=swn}
N 600 960 700 960 {lab=swn}
C {sky130_fd_pr/nfet_01v8.sym} 680 1020 0 0 {name=Mswn_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1020 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 700 1020 0 1 {name=l43 lab=vss}
T {opens the switches when disabled} 680 1110 0 0 0.2 0.2 {}
N 700 960 700 990 {lab=swn}
N 700 1050 700 1100 {lab=vss}
N 700 960 780 960 {lab=swn}
C {capa.sym} 780 990 0 0 {name=Cw_swn m=1 value=5f}
T {wire estimate} 830 985 0 0 0.2 0.2 {}
N 780 1020 780 1100 {lab=vss}
N 700 1100 800 1100 {lab=vss}
C {lab_pin.sym} 800 1100 0 1 {name=l44 lab=vss}
N 780 960 860 960 {lab=swn}
C {lab_pin.sym} 860 960 0 1 {name=l45 lab=swn}
C {sky130_fd_pr/nfet_01v8.sym} 1080 900 0 0 {name=Mgatepn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 900 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1100 900 0 1 {name=l47 lab=vss}
T {passes sampb while enabled} 1010 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1020 0 0 {name=Mgatepp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1020 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1100 1020 0 1 {name=l49 lab=vdd}
T {passes sampb while enabled} 1010 1065 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 960 0 0 {name=l50 lab=sampb}
N 1000 960 1100 960 {lab=sampb}
N 1100 930 1100 960 {lab=sampb}
N 1100 960 1100 990 {lab=sampb}
N 1100 870 1180 870 {lab=swp}
N 1180 870 1180 960 {lab=swp}
N 1180 960 1180 1050 {lab=swp}
N 1180 1050 1100 1050 {lab=swp}
N 1180 960 1280 960 {lab=swp}
C {sky130_fd_pr/pfet_01v8.sym} 1260 900 0 0 {name=Mswp_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 900 0 0 {name=l51 lab=en}
C {lab_pin.sym} 1280 900 0 1 {name=l52 lab=vdd}
T {opens the switches when disabled} 1355 898 0 0 0.2 0.2 {}
N 1280 870 1280 820 {lab=vdd}
C {lab_pin.sym} 1280 820 0 1 {name=l53 lab=vdd}
N 1280 930 1280 960 {lab=swp}
N 1280 960 1360 960 {lab=swp}
C {capa.sym} 1360 990 0 0 {name=Cw_swp m=1 value=5f}
T {wire estimate} 1410 985 0 0 0.2 0.2 {}
N 1360 1020 1360 1100 {lab=vss}
C {lab_pin.sym} 1360 1100 0 1 {name=l54 lab=vss}
N 1360 960 1440 960 {lab=swp}
C {lab_pin.sym} 1440 960 0 1 {name=l55 lab=swp}
T {slope reference} 0 1260 0 0 0.4 0.4 {}
T {slope buffer} 700 1260 0 0 0.4 0.4 {}
N 0 1320 820 1320 {lab=vdd}
C {lab_pin.sym} 0 1320 0 0 {name=l56 lab=vdd}
N 0 1720 1180 1720 {lab=vss}
C {lab_pin.sym} 0 1720 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=Mref_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1420 0 0 {name=l58 lab=en}
C {lab_pin.sym} 120 1420 0 1 {name=l59 lab=vdd}
T {holds the mirror off when disabled} 40 1440 0 1 0.2 0.2 {}
N 120 1390 120 1320 {lab=vdd}
N 120 1450 120 1480 {lab=pbias}
N 120 1480 280 1480 {lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1420 0 0 {name=Mref L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=l60 lab=vdd}
T {mirror unit, lvt for headroom, long for matching} 350 1380 0 0 0.2 0.2 {}
N 320 1390 320 1320 {lab=vdd}
N 280 1420 280 1480 {lab=pbias}
N 280 1480 320 1480 {lab=pbias}
N 320 1450 320 1480 {lab=pbias}
N 320 1480 320 1510 {lab=pbias}
C {sky130_fd_pr/res_high_po.sym} 320 1540 0 0 {name=Rbias W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1540 0 0 {name=l61 lab=vss}
T {about 80 kOhm for 13 uA per unit, same material as the pulser and filter resistors} 290 1555 0 1 0.2 0.2 {}
N 320 1570 320 1590 {lab=rbot}
C {lab_pin.sym} 320 1590 0 1 {name=l62 lab=rbot}
N 320 1590 320 1610 {lab=rbot}
C {sky130_fd_pr/nfet_01v8.sym} 300 1640 0 0 {name=Mref_en L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1640 0 0 {name=l63 lab=en}
C {lab_pin.sym} 320 1640 0 1 {name=l64 lab=vss}
T {wide so its drop stays small against the resistor} 270 1655 0 1 0.2 0.2 {}
N 320 1670 320 1720 {lab=vss}
N 320 1480 460 1480 {lab=pbias}
C {capa.sym} 460 1510 0 0 {name=Cw_pbias m=1 value=2f}
T {wire estimate} 470 1548 0 0 0.2 0.2 {}
N 460 1540 460 1720 {lab=vss}
N 460 1480 740 1480 {lab=pbias}
C {lab_pin.sym} 740 1480 0 1 {name=l65 lab=pbias}
N 740 1480 740 1420 {lab=pbias}
N 740 1420 780 1420 {lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1420 0 0 {name=Mtail L=1 W=140 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l66 lab=vdd}
T {28 mirror units, about 380 uA, slope is this current over the node capacitance} 900 1420 0 0 0.2 0.2 {}
N 820 1390 820 1320 {lab=vdd}
N 820 1450 820 1500 {lab=tail}
N 820 1500 820 1530 {lab=tail}
N 820 1500 960 1500 {lab=tail}
N 960 1500 1100 1500 {lab=tail}
N 1100 1500 1100 1530 {lab=tail}
C {lab_wire.sym} 960 1500 0 0 {name=l67 lab=tail}
C {capa.sym} 960 1530 0 0 {name=Cw_tail m=1 value=2f}
T {wire estimate} 950 1512 0 1 0.2 0.2 {}
N 960 1560 960 1720 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1560 0 0 {name=Mpairp L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1560 0 0 {name=l68 lab=bp}
C {lab_pin.sym} 820 1560 0 1 {name=l69 lab=vdd}
T {steering switch, low drop at full tail current} 760 1525 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1560 0 1 {name=Mpairn L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1560 0 1 {name=l70 lab=bn}
C {lab_pin.sym} 1100 1560 0 0 {name=l71 lab=vdd}
T {steering switch, low drop at full tail current} 1160 1525 0 0 0.2 0.2 {}
N 820 1590 820 1605 {lab=sp}
N 820 1605 820 1620 {lab=sp}
N 820 1605 740 1605 {lab=sp}
C {capa.sym} 740 1635 0 0 {name=Cw_sp m=1 value=3f}
T {wire estimate} 725 1640 0 1 0.2 0.2 {}
N 740 1665 740 1720 {lab=vss}
N 740 1605 700 1605 {lab=sp}
C {lab_pin.sym} 700 1605 0 0 {name=l72 lab=sp}
C {sky130_fd_pr/res_high_po.sym} 820 1650 0 0 {name=Rloadp W=1.41 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1650 0 0 {name=l73 lab=vss}
T {1.8 kOhm: with the hold capacitor and the pump input the node settles with about 0.23 ns (10-90 % in 0.5 ns at tt), inside a 600 MHz half period} 820 1735 0 1 0.2 0.2 {}
N 820 1680 820 1720 {lab=vss}
N 1100 1590 1100 1605 {lab=sn}
N 1100 1605 1100 1620 {lab=sn}
N 1100 1605 1180 1605 {lab=sn}
C {capa.sym} 1180 1635 0 0 {name=Cw_sn m=1 value=3f}
T {wire estimate} 1190 1680 0 0 0.2 0.2 {}
N 1180 1665 1180 1720 {lab=vss}
N 1180 1605 1220 1605 {lab=sn}
C {lab_pin.sym} 1220 1605 0 1 {name=l74 lab=sn}
C {sky130_fd_pr/res_high_po.sym} 1100 1650 0 1 {name=Rloadn W=1.41 L=6.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1650 0 1 {name=l75 lab=vss}
T {1.8 kOhm: with the hold capacitor and the pump input the node settles with about 0.23 ns (10-90 % in 0.5 ns at tt), inside a 600 MHz half period} 1100 1735 0 0 0.2 0.2 {}
N 1100 1680 1100 1720 {lab=vss}
T {sampling switches} 1540 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1380 0 0 {name=Mswpn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1380 0 0 {name=l76 lab=swn}
C {lab_pin.sym} 1620 1380 0 1 {name=l77 lab=vss}
T {switch, nfet carries the track at the 0.3 V level, 0.25 kOhm at tt} 1540 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=Mswpp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l78 lab=swp}
C {lab_pin.sym} 1620 1500 0 1 {name=l79 lab=vdd}
T {off over the 0 to 0.6 V hold range (2.8 GOhm at 0.3 V, tt), so it neither conducts nor cancels the nfet's channel charge; it only adds gate overlap of opposite phase} 1540 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 1440 0 0 {name=l80 lab=sp}
N 1540 1440 1620 1440 {lab=sp}
N 1620 1410 1620 1440 {lab=sp}
N 1620 1440 1620 1470 {lab=sp}
N 1620 1350 1700 1350 {lab=holdp}
N 1700 1350 1700 1440 {lab=holdp}
N 1700 1440 1700 1530 {lab=holdp}
N 1700 1530 1620 1530 {lab=holdp}
N 1700 1440 1820 1440 {lab=holdp}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1380 0 0 {name=Mdumpn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1380 0 0 {name=l81 lab=swp}
C {lab_pin.sym} 1820 1380 0 1 {name=l82 lab=vss}
T {half-size nfet dummy on the opposite phase, takes back the nfet switch channel charge} 1760 1320 0 0 0.2 0.2 {}
N 1820 1410 1820 1440 {lab=holdp}
N 1820 1350 1910 1350 {lab=holdp}
N 1910 1350 1910 1440 {lab=holdp}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=Mdumpp L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l83 lab=swn}
C {lab_pin.sym} 1820 1500 0 1 {name=l84 lab=vdd}
T {half-size pfet dummy, matches the off pfet switch overlap} 1760 1620 0 0 0.2 0.2 {}
N 1820 1470 1820 1440 {lab=holdp}
N 1820 1530 1910 1530 {lab=holdp}
N 1910 1530 1910 1440 {lab=holdp}
N 1820 1440 1910 1440 {lab=holdp}
N 1910 1440 2000 1440 {lab=holdp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1470 0 0 {name=Choldp W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {hold capacitor 100 fF} 1965 1395 0 0 0.2 0.2 {}
N 2000 1500 2000 1580 {lab=vss}
N 2000 1440 2120 1440 {lab=holdp}
C {capa.sym} 2120 1470 0 0 {name=Cw_holdp m=1 value=4f}
T {wire estimate} 2115 1415 0 0 0.2 0.2 {}
N 2120 1500 2120 1580 {lab=vss}
N 2120 1440 2260 1440 {lab=holdp}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1500 0 0 {name=Mhold_offp L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1500 0 0 {name=l85 lab=enb}
C {lab_pin.sym} 2260 1500 0 1 {name=l86 lab=vss}
T {defines the hold node when disabled, minimum size for low leakage} 2345 1495 0 0 0.2 0.2 {}
N 2260 1440 2260 1470 {lab=holdp}
N 2260 1530 2260 1580 {lab=vss}
N 2260 1440 2340 1440 {lab=holdp}
C {lab_pin.sym} 2340 1440 0 1 {name=l87 lab=holdp}
N 2000 1580 2300 1580 {lab=vss}
C {lab_pin.sym} 2300 1580 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1900 0 0 {name=Mswnn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1900 0 0 {name=l89 lab=swn}
C {lab_pin.sym} 1620 1900 0 1 {name=l90 lab=vss}
T {switch, nfet carries the track at the 0.3 V level, 0.25 kOhm at tt} 1540 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2020 0 0 {name=Mswnp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2020 0 0 {name=l91 lab=swp}
C {lab_pin.sym} 1620 2020 0 1 {name=l92 lab=vdd}
T {off over the 0 to 0.6 V hold range (2.8 GOhm at 0.3 V, tt), so it neither conducts nor cancels the nfet's channel charge; it only adds gate overlap of opposite phase} 1540 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 1960 0 0 {name=l93 lab=sn}
N 1540 1960 1620 1960 {lab=sn}
N 1620 1930 1620 1960 {lab=sn}
N 1620 1960 1620 1990 {lab=sn}
N 1620 1870 1700 1870 {lab=holdn}
N 1700 1870 1700 1960 {lab=holdn}
N 1700 1960 1700 2050 {lab=holdn}
N 1700 2050 1620 2050 {lab=holdn}
N 1700 1960 1820 1960 {lab=holdn}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=Mdumnn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1900 0 0 {name=l94 lab=swp}
C {lab_pin.sym} 1820 1900 0 1 {name=l95 lab=vss}
T {half-size nfet dummy on the opposite phase, takes back the nfet switch channel charge} 1760 1840 0 0 0.2 0.2 {}
N 1820 1930 1820 1960 {lab=holdn}
N 1820 1870 1910 1870 {lab=holdn}
N 1910 1870 1910 1960 {lab=holdn}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2020 0 0 {name=Mdumnp L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2020 0 0 {name=l96 lab=swn}
C {lab_pin.sym} 1820 2020 0 1 {name=l97 lab=vdd}
T {half-size pfet dummy, matches the off pfet switch overlap} 1760 2140 0 0 0.2 0.2 {}
N 1820 1990 1820 1960 {lab=holdn}
N 1820 2050 1910 2050 {lab=holdn}
N 1910 2050 1910 1960 {lab=holdn}
N 1820 1960 1910 1960 {lab=holdn}
N 1910 1960 2000 1960 {lab=holdn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1990 0 0 {name=Choldn W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {hold capacitor 100 fF} 1965 1915 0 0 0.2 0.2 {}
N 2000 2020 2000 2100 {lab=vss}
N 2000 1960 2120 1960 {lab=holdn}
C {capa.sym} 2120 1990 0 0 {name=Cw_holdn m=1 value=4f}
T {wire estimate} 2115 1935 0 0 0.2 0.2 {}
N 2120 2020 2120 2100 {lab=vss}
N 2120 1960 2260 1960 {lab=holdn}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2020 0 0 {name=Mhold_offn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2020 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 2260 2020 0 1 {name=l99 lab=vss}
T {defines the hold node when disabled, minimum size for low leakage} 2345 2015 0 0 0.2 0.2 {}
N 2260 1960 2260 1990 {lab=holdn}
N 2260 2050 2260 2100 {lab=vss}
N 2260 1960 2340 1960 {lab=holdn}
C {lab_pin.sym} 2340 1960 0 1 {name=l100 lab=holdn}
N 2000 2100 2300 2100 {lab=vss}
C {lab_pin.sym} 2300 2100 0 1 {name=l101 lab=vss}
