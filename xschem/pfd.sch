v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector with dead zone} -400 -620 0 0 0.6 0.6 {}
T {start: flops released at the first falling ref edge after the first fb edge} -120 -420 0 0 0.4 0.4 {}
T {phase flops and delayed reset} -120 -180 0 0 0.4 0.4 {}
T {dead zone gates} 560 -220 0 0 0.4 0.4 {}
T {catcher} 900 -40 0 0 0.4 0.4 {}
T {estimated wire loads} -120 560 0 0 0.4 0.4 {}
T {One dead zone: a pulse passes to up or dn only when its own copy delayed by the
delay gate rises before the late edge (lateb falls); the catcher samples the same
delayed copies on the same lateb edge, so seen is a flop output with no runt.} 560 -340 0 0 0.25 0.25 {}
N -90 -320 -130 -320 {lab=fb}
N -90 -280 -130 -280 {lab=en}
N 90 -320 150 -320 {lab=fbseen}
N 150 -320 150 -300 {lab=fbseen}
N 150 -300 210 -300 {lab=fbseen}
N 210 -320 170 -320 {lab=ref}
N 90 -20 160 -20 {lab=upr}
N 160 -20 160 80 {lab=upr}
N 160 80 240 80 {lab=upr}
N 160 -20 160 -100 {lab=upr}
N 160 -100 260 -100 {lab=upr}
N 90 180 200 180 {lab=dnr}
N 200 180 200 120 {lab=dnr}
N 200 120 240 120 {lab=dnr}
N 200 180 200 300 {lab=dnr}
N 200 300 260 300 {lab=dnr}
N 360 100 400 100 {lab=bothb}
N 400 100 440 100 {lab=bothb}
N 400 100 400 200 {lab=bothb}
N 400 200 440 200 {lab=bothb}
N 520 200 620 200 {lab=bothd}
N 340 -100 580 -100 {lab=upd}
N 580 -100 580 -80 {lab=upd}
N 580 -80 640 -80 {lab=upd}
N 340 300 580 300 {lab=dnd}
N 580 300 580 340 {lab=dnd}
N 580 340 640 340 {lab=dnd}
N 1060 100 1100 100 {lab=longo}
N 1180 100 1220 100 {lab=longd}
N 1220 100 1220 120 {lab=longd}
N 1220 120 1260 120 {lab=longd}
N 1040 300 1100 300 {lab=enb}
N 1100 300 1100 320 {lab=enb}
N 1100 320 1140 320 {lab=enb}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=fb}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=clear}
C {opin.sym} -360 -320 0 0 {name=p7 lab=up}
C {opin.sym} -360 -280 0 0 {name=p8 lab=dn}
C {opin.sym} -360 -240 0 0 {name=p9 lab=seen}
C {sky130_stdcells/dfrtp_1.sym} 0 -300 0 0 {name=xfirst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -130 -320 0 0 {name=l1 lab=fb}
C {lab_pin.sym} -90 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -130 -280 0 0 {name=l3 lab=en}
T {kit flop: first fb edge after en} -80 -250 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 300 -300 0 0 {name=xstart VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 170 -320 0 0 {name=l4 lab=ref}
C {lab_pin.sym} 210 -280 0 0 {name=l5 lab=en}
C {lab_pin.sym} 390 -320 0 1 {name=l6 lab=run}
T {kit flop on the falling ref edge, half a period} 220 -250 0 0 0.2 0.2 {}
T {before the next rising one: the first compared edges are} 220 -235 0 0 0.2 0.2 {}
T {within half a period, so the branch follows the phase} 220 -220 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=l7 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l9 lab=rstb}
C {lab_pin.sym} 160 -20 0 1 {name=l10 lab=upr}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 180 0 0 {name=l11 lab=fb}
C {lab_pin.sym} -90 200 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 200 180 0 1 {name=l14 lab=dnr}
T {kit flops with reset: the two-flop PFD} -80 250 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 100 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 400 100 3 0 {name=l15 lab=bothb}
C {sky130_stdcells/buf_1.sym} 480 100 0 0 {name=xlate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=lateb}
T {late edge mark, 70 to 140 ps over corners: smallest buffer for three gate loads} 420 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 480 200 0 0 {name=xdly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {reset delay, 0.11 to 0.25 ns: the gates and the catcher} 420 235 0 0 0.2 0.2 {}
T {see the late edge before the flops clear} 420 250 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 680 220 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 240 0 0 {name=l17 lab=run}
C {lab_pin.sym} 740 220 0 1 {name=l18 lab=rstb}
T {flops held clear until run} 640 260 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 -100 0 0 {name=xupd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {dead zone delay, 0.29 to 0.43 ns over corners: zone 0.28 to 0.38 ns} 220 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 300 0 0 {name=xdnd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {same delay for the dn side} 220 340 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 700 -80 0 0 {name=xupo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 -120 0 0 {name=l19 lab=upr}
C {lab_pin.sym} 640 -40 0 0 {name=l20 lab=lateb}
C {lab_pin.sym} 760 -80 0 1 {name=l21 lab=up}
T {up: upr, its delayed copy, before the late edge} 640 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 700 340 0 0 {name=xdno VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 300 0 0 {name=l22 lab=dnr}
C {lab_pin.sym} 640 380 0 0 {name=l23 lab=lateb}
C {lab_pin.sym} 760 340 0 1 {name=l24 lab=dn}
T {dn: the mirror of up} 640 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -100 1 0 {name=l25 lab=upd}
C {lab_pin.sym} 580 300 3 0 {name=l26 lab=dnd}
C {sky130_stdcells/or3_1.sym} 1000 100 0 0 {name=xlong VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 60 0 0 {name=l27 lab=seen}
C {lab_pin.sym} 940 100 0 0 {name=l28 lab=upd}
C {lab_pin.sym} 940 140 0 0 {name=l29 lab=dnd}
T {seen holds itself} 920 170 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1140 100 0 0 {name=xlongd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {or3 and buffer 0.10 to 0.19 ns, near the and3's 0.11 to 0.24 ns,} 1080 60 0 0 0.2 0.2 {}
T {so seen's zone is within 20 ps of up's} 1080 45 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 1350 120 0 0 {name=xseen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 100 0 0 {name=l30 lab=lateb}
C {lab_pin.sym} 1260 140 0 0 {name=l31 lab=clrb}
C {lab_pin.sym} 1440 100 0 1 {name=l32 lab=seen}
T {kit flop clocked by the late edge} 1290 170 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1000 300 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 300 0 0 {name=l33 lab=en}
C {sky130_stdcells/nor2_1.sym} 1200 300 0 0 {name=xclr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 280 0 0 {name=l34 lab=clear}
C {lab_pin.sym} 1260 300 0 1 {name=l35 lab=clrb}
T {clear, or en low, clears seen} 960 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 200 0 1 {name=l62 lab=bothd}
C {lab_pin.sym} 150 -300 2 0 {name=l63 lab=fbseen}
C {lab_pin.sym} 1100 100 3 0 {name=l64 lab=longo}
C {lab_pin.sym} 1220 120 2 0 {name=l65 lab=longd}
C {lab_pin.sym} 1100 300 1 0 {name=l66 lab=enb}
C {capa.sym} -100 680 0 0 {name=Cw_upr m=1 value=3f}
C {lab_pin.sym} -100 650 0 0 {name=l36 lab=upr}
C {lab_pin.sym} -100 710 0 0 {name=l37 lab=vss}
C {capa.sym} 0 680 0 0 {name=Cw_dnr m=1 value=3f}
C {lab_pin.sym} 0 650 0 0 {name=l38 lab=dnr}
C {lab_pin.sym} 0 710 0 0 {name=l39 lab=vss}
C {capa.sym} 100 680 0 0 {name=Cw_bothb m=1 value=2f}
C {lab_pin.sym} 100 650 0 0 {name=l40 lab=bothb}
C {lab_pin.sym} 100 710 0 0 {name=l41 lab=vss}
C {capa.sym} 200 680 0 0 {name=Cw_lateb m=1 value=3f}
C {lab_pin.sym} 200 650 0 0 {name=l42 lab=lateb}
C {lab_pin.sym} 200 710 0 0 {name=l43 lab=vss}
C {capa.sym} 300 680 0 0 {name=Cw_bothd m=1 value=1f}
C {lab_pin.sym} 300 650 0 0 {name=l44 lab=bothd}
C {lab_pin.sym} 300 710 0 0 {name=l45 lab=vss}
C {capa.sym} 400 680 0 0 {name=Cw_rstb m=1 value=3f}
C {lab_pin.sym} 400 650 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 400 710 0 0 {name=l47 lab=vss}
C {capa.sym} 500 680 0 0 {name=Cw_upd m=1 value=2f}
C {lab_pin.sym} 500 650 0 0 {name=l48 lab=upd}
C {lab_pin.sym} 500 710 0 0 {name=l49 lab=vss}
C {capa.sym} 600 680 0 0 {name=Cw_dnd m=1 value=2f}
C {lab_pin.sym} 600 650 0 0 {name=l50 lab=dnd}
C {lab_pin.sym} 600 710 0 0 {name=l51 lab=vss}
C {capa.sym} 700 680 0 0 {name=Cw_up m=1 value=5f}
C {lab_pin.sym} 700 650 0 0 {name=l52 lab=up}
C {lab_pin.sym} 700 710 0 0 {name=l53 lab=vss}
C {capa.sym} 800 680 0 0 {name=Cw_dn m=1 value=5f}
C {lab_pin.sym} 800 650 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 800 710 0 0 {name=l55 lab=vss}
C {capa.sym} 900 680 0 0 {name=Cw_seen m=1 value=5f}
C {lab_pin.sym} 900 650 0 0 {name=l56 lab=seen}
C {lab_pin.sym} 900 710 0 0 {name=l57 lab=vss}
C {capa.sym} 1000 680 0 0 {name=Cw_run m=1 value=2f}
C {lab_pin.sym} 1000 650 0 0 {name=l58 lab=run}
C {lab_pin.sym} 1000 710 0 0 {name=l59 lab=vss}
C {capa.sym} 1100 680 0 0 {name=Cw_clrb m=1 value=2f}
C {lab_pin.sym} 1100 650 0 0 {name=l60 lab=clrb}
C {lab_pin.sym} 1100 710 0 0 {name=l61 lab=vss}
T {wire estimates, a few fF of routing each} -120 740 0 0 0.2 0.2 {}
