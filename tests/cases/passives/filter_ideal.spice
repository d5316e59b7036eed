* ideal stand-ins for the kit's resistor and capacitor at the kit's nominal sheet values
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rbody r0 r1 {325*(l+0.247)/(w-0.001)+345.8312/(w-0.001+0.1558)}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
cplate c0 c1 {2e-15*w*l}
.ends
* R 3452 ohm, C1 20 pF, C2 0.8 pF
.subckt filter vdd vss vctrl hold preset
ropen vctrl vf 1e15
XRz vc1 vf vss sky130_fd_pr__res_high_po W=2 L=20
XC1 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XC2 vf vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
.ends
