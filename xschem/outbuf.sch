v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clock buffer} -300 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -50 0 0 {name=p4 lab=inn}
C {opin.sym} -300 50 0 0 {name=p5 lab=out}
T {tap receivers} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=a}
T {standard tap receiver} -40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=vss}
T {standard tap receiver} -40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 420 -130 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l12 lab=b}
T {standard tap receiver} 360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 420 70 0 1 {name=l14 lab=b}
C {lab_pin.sym} 420 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l16 lab=vss}
T {standard tap receiver} 360 160 0 0 0.2 0.2 {}
T {cross-coupled pair} 800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l17 lab=a}
C {lab_pin.sym} 820 -130 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l20 lab=b}
T {half the receiver so the receivers win} 760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l21 lab=a}
C {lab_pin.sym} 820 70 0 1 {name=l22 lab=b}
C {lab_pin.sym} 820 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 130 0 1 {name=l24 lab=vss}
T {half the receiver so the receivers win} 760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l25 lab=b}
C {lab_pin.sym} 1220 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l28 lab=a}
T {mirror of M5} 1160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l29 lab=b}
C {lab_pin.sym} 1220 70 0 1 {name=l30 lab=a}
C {lab_pin.sym} 1220 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l32 lab=vss}
T {mirror of M6} 1160 160 0 0 0.2 0.2 {}
T {predriver and its dummy} 1600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l33 lab=b}
C {lab_pin.sym} 1620 -130 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 -70 0 1 {name=l36 lab=c}
T {fanout of three from the driver gate} 1560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l37 lab=b}
C {lab_pin.sym} 1620 70 0 1 {name=l38 lab=c}
C {lab_pin.sym} 1620 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 130 0 1 {name=l40 lab=vss}
T {half the pfet for equal edges} 1560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l41 lab=a}
C {lab_pin.sym} 2020 -130 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2020 -100 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 -70 0 1 {name=l44 lab=d}
T {copy of M9 so a and b see equal loads} 1960 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l45 lab=a}
C {lab_pin.sym} 2020 70 0 1 {name=l46 lab=d}
C {lab_pin.sym} 2020 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 130 0 1 {name=l48 lab=vss}
T {copy of M10} 1960 160 0 0 0.2 0.2 {}
T {output driver} 2400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M13 L=0.15 W=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l49 lab=c}
C {lab_pin.sym} 2420 -130 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2420 -100 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2420 -70 0 1 {name=l52 lab=out}
T {2.3 times M14 for equal edge delays over corners} 2360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M14 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l53 lab=c}
C {lab_pin.sym} 2420 70 0 1 {name=l54 lab=out}
C {lab_pin.sym} 2420 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2420 130 0 1 {name=l56 lab=vss}
T {fanout of three into 100 fF and the clock buffer} 2360 160 0 0 0.2 0.2 {}
T {estimated wire loads} 0 300 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=Cw_a value=2f}
C {lab_pin.sym} 0 370 0 0 {name=l57 lab=a}
C {lab_pin.sym} 0 430 0 0 {name=l58 lab=vss}
C {capa.sym} 200 400 0 0 {name=Cw_b value=2f}
C {lab_pin.sym} 200 370 0 0 {name=l59 lab=b}
C {lab_pin.sym} 200 430 0 0 {name=l60 lab=vss}
C {capa.sym} 400 400 0 0 {name=Cw_c value=3f}
C {lab_pin.sym} 400 370 0 0 {name=l61 lab=c}
C {lab_pin.sym} 400 430 0 0 {name=l62 lab=vss}
C {capa.sym} 600 400 0 0 {name=Cw_d value=3f}
C {lab_pin.sym} 600 370 0 0 {name=l63 lab=d}
C {lab_pin.sym} 600 430 0 0 {name=l64 lab=vss}
C {capa.sym} 800 400 0 0 {name=Cw_out value=5f}
C {lab_pin.sym} 800 370 0 0 {name=l65 lab=out}
C {lab_pin.sym} 800 430 0 0 {name=l66 lab=vss}
