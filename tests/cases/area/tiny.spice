** one device of each kind
.subckt tiny vdd vss a y
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.15 W=1 nf=1 mult=3 m=3
XR a y vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XC y vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2
x1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
Cw_y y vss 2f m=1
.ends
