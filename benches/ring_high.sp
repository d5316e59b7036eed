* Top of the fastest ring band

* supplies, receivers on their own source so the ring power reads apart
vdd vdd 0 {vdd}
vrx vrx 0 {vdd}
vss vss 0 0

* bias enabled throughout, ring enable edge, band code
.param bit0=0 bit1=0 bit2=0 vcon=1.2
vbe bias_en 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}

* control voltage through the filter resistor and its shunt capacitor
vcs vcs 0 {vcon}
rctl vcs vctrl 3.5k
cctl vctrl 0 4p

* blocks under test, gm pump input diode on ibias
xbias vdd vss bias_en vctrl vbn vbp ibias bias
xring vdd vss vbn vbp en band0 band1 band2 ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 ring
xgmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1

* two tap receivers on every tap
xrp0a rx0a ph0 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn0a rx0a ph0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp0b rx0b ph0 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn0b rx0b ph0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp1a rx1a ph45 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn1a rx1a ph45 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp1b rx1b ph45 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn1b rx1b ph45 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp2a rx2a ph90 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn2a rx2a ph90 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp2b rx2b ph90 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn2b rx2b ph90 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp3a rx3a ph135 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn3a rx3a ph135 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp3b rx3b ph135 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn3b rx3b ph135 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp4a rx4a ph180 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn4a rx4a ph180 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp4b rx4b ph180 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn4b rx4b ph180 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp5a rx5a ph225 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn5a rx5a ph225 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp5b rx5b ph225 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn5b rx5b ph225 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp6a rx6a ph270 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn6a rx6a ph270 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp6b rx6b ph270 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn6b rx6b ph270 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp7a rx7a ph315 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn7a rx7a ph315 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xrp7b rx7b ph315 vrx vrx sky130_fd_pr__pfet_01v8 W=2 L=0.15
xrn7b rx7b ph315 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
crx0a rx0a 0 3f
crx0b rx0b 0 3f
crx1a rx1a 0 3f
crx1b rx1b 0 3f
crx2a rx2a 0 3f
crx2b rx2b 0 3f
crx3a rx3a 0 3f
crx3b rx3b 0 3f
crx4a rx4a 0 3f
crx4b rx4b 0 3f
crx5a rx5a 0 3f
crx5b rx5b 0 3f
crx6a rx6a 0 3f
crx6b rx6b 0 3f
crx7a rx7a 0 3f
crx7b rx7b 0 3f

.option method=trap
.control
* code 0 at the top of the control window, 50 steps a cycle
tran 25p 30n 0 25p
let vd = v(ph0) - v(ph180)
* preset to a failing value, a failed measure keeps it
let t1 = -1
let t7 = -1
meas tran t1 when vd=0 rise=1 from=15n
meas tran t7 when vd=0 rise=7 from=15n
let f_high_mhz = 0
if t1 > 0 and t7 > t1 + 1n
  let f_high_mhz = 6/(t7 - t1)/1e6
end
print f_high_mhz
.endc
.end
