** a transistor without its length
.subckt garbled vdd vss a y
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=2 nf=1 m=1
.ends
