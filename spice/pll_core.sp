* Clock source core

.subckt pll_core vdd vss ref bias_en ring_en div_en sspd_en fll_en ratio12 band0 band1 band2
+ gain0 gain1 gain2 fcode0 fcode1 preset c1_hold pfd_clear nudge clk_cmd clk_dqs div_clk seen quad inwin vctrl

* bias and ring
xbias vdd vss bias_en vctrl vbn vbp ibias bias
xring vdd vss vbn vbp ring_en band0 band1 band2 ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 ring

* sampling detector
xpulser vdd vss sspd_en ref refo samp sampb pulse pulser
xsampler vdd vss sspd_en ph0 ph180 samp sampb holdp holdn sampler
xgmpump vdd vss sspd_en ibias gain0 gain1 gain2 holdp holdn pulse vctrl gmpump
xfilter vdd vss vctrl c1_hold preset filter

* lock detector
xlockdet vdd vss sspd_en ph90 ph270 samp sampb pulse holdp holdn quad inwin lockdet

* frequency-locked helper
xdivider vdd vss div_en ph90 ph270 ratio12 div_clk divider
xpfd vdd vss div_en refo div_clk pfd_clear up dn seen pfd
xfllpump vdd vss fll_en fcode0 fcode1 up dn nudge vctrl fllpump

* clock outputs
xcmd vdd vss ph0 ph180 clk_cmd outbuf
xdqs vdd vss ph90 ph270 clk_dqs outbuf

* dummy tap receivers
* ph90 and ph270 feed three receivers (divider, lock detector, strobe buffer). Every other tap gets
* dummies up to three, so that the eight ring nodes carry the same load and the quadrature spacing is
* not skewed.
xd0 vdd vss ph0 d0 tap_receiver
xd180 vdd vss ph180 d180 tap_receiver
xd45a vdd vss ph45 d45a tap_receiver
xd45b vdd vss ph45 d45b tap_receiver
xd45c vdd vss ph45 d45c tap_receiver
xd135a vdd vss ph135 d135a tap_receiver
xd135b vdd vss ph135 d135b tap_receiver
xd135c vdd vss ph135 d135c tap_receiver
xd225a vdd vss ph225 d225a tap_receiver
xd225b vdd vss ph225 d225b tap_receiver
xd225c vdd vss ph225 d225c tap_receiver
xd315a vdd vss ph315 d315a tap_receiver
xd315b vdd vss ph315 d315b tap_receiver
xd315c vdd vss ph315 d315c tap_receiver
.ends pll_core

* dummy receiver, the size of every block's tap input
.subckt tap_receiver vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
cw_out out vss 2f
.ends tap_receiver
