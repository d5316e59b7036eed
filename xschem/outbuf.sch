v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clock buffer} -360 -440 0 0 0.5 0.5 {}
T {tap receivers} -100 -300 0 0 0.3 0.3 {}
T {cross-coupled pair} 420 -300 0 0 0.3 0.3 {}
T {predriver and its dummy} 940 -300 0 0 0.3 0.3 {}
T {output driver} 1460 -300 0 0 0.3 0.3 {}
T {estimated wire loads} -100 300 0 0 0.3 0.3 {}
N -60 -60 -60 60 {lab=inp}
N -100 0 -60 0 {lab=inp}
N -20 -30 -20 30 {lab=a}
N -20 0 60 0 {lab=a}
N 200 -60 200 60 {lab=inn}
N 160 0 200 0 {lab=inn}
N 240 -30 240 30 {lab=b}
N 240 0 320 0 {lab=b}
N 460 -60 460 60 {lab=a}
N 420 0 460 0 {lab=a}
N 500 -30 500 30 {lab=b}
N 500 0 580 0 {lab=b}
N 720 -60 720 60 {lab=b}
N 680 0 720 0 {lab=b}
N 760 -30 760 30 {lab=a}
N 760 0 840 0 {lab=a}
N 980 -60 980 60 {lab=b}
N 940 0 980 0 {lab=b}
N 1020 -30 1020 30 {lab=c}
N 1020 0 1100 0 {lab=c}
N 1240 -60 1240 60 {lab=a}
N 1200 0 1240 0 {lab=a}
N 1280 -30 1280 30 {lab=d}
N 1280 0 1360 0 {lab=d}
N 1500 -60 1500 60 {lab=c}
N 1460 0 1500 0 {lab=c}
N 1540 -30 1540 30 {lab=out}
N 1540 0 1640 0 {lab=out}
C {iopin.sym} -340 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -340 -220 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -40 -60 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 60 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -20 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 90 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -20 60 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l6 lab=a}
T {standard tap receiver} -100 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -60 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 240 -90 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 240 -60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 240 90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 240 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=b}
T {standard tap receiver} 160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l13 lab=a}
C {lab_pin.sym} 500 -90 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 500 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 500 90 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 500 60 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l18 lab=b}
T {half the receiver so the receivers win} 420 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -60 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 60 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l19 lab=b}
C {lab_pin.sym} 760 -90 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 760 -60 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 760 90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 760 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l24 lab=a}
T {mirror of M5 and M6} 680 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l25 lab=b}
C {lab_pin.sym} 1020 -90 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1020 -60 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 90 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1020 60 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l30 lab=c}
T {fanout of three from the driver gate} 940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -60 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 60 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 0 0 0 {name=l31 lab=a}
C {lab_pin.sym} 1280 -90 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1280 -60 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1280 90 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1280 60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l36 lab=d}
T {copy of M9 and M10 so a and b see equal loads} 1200 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -60 0 0 {name=M13 L=0.15 W=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 60 0 0 {name=M14 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 0 0 0 {name=l37 lab=c}
C {lab_pin.sym} 1540 -90 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1540 -60 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1540 90 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1540 60 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1640 0 0 1 {name=l42 lab=out}
T {pfet 2.3 times nfet for equal edges} 1460 110 0 0 0.2 0.2 {}
T {fanout of three into 100 fF and a clock buffer} 1460 130 0 0 0.2 0.2 {}
C {capa.sym} -60 400 0 0 {name=Cw_a value=2f}
C {lab_pin.sym} -60 370 0 0 {name=l43 lab=a}
C {lab_pin.sym} -60 430 0 0 {name=l44 lab=vss}
C {capa.sym} 140 400 0 0 {name=Cw_b value=2f}
C {lab_pin.sym} 140 370 0 0 {name=l45 lab=b}
C {lab_pin.sym} 140 430 0 0 {name=l46 lab=vss}
C {capa.sym} 340 400 0 0 {name=Cw_c value=3f}
C {lab_pin.sym} 340 370 0 0 {name=l47 lab=c}
C {lab_pin.sym} 340 430 0 0 {name=l48 lab=vss}
C {capa.sym} 540 400 0 0 {name=Cw_d value=3f}
C {lab_pin.sym} 540 370 0 0 {name=l49 lab=d}
C {lab_pin.sym} 540 430 0 0 {name=l50 lab=vss}
C {capa.sym} 740 400 0 0 {name=Cw_out value=5f}
C {lab_pin.sym} 740 370 0 0 {name=l51 lab=out}
C {lab_pin.sym} 740 430 0 0 {name=l52 lab=vss}
