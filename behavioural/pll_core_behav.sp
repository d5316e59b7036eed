* Behavioural PLL core

* Same ports as the transistor core. vss must be node 0 for the XSPICE
* bridges in the divider and the pfd.
.include ring.sp
.include bias.sp
.include pulser.sp
.include sampler.sp
.include gmpump.sp
.include filter.sp
.include divider.sp
.include pfd.sp
.include fllpump.sp
.include outbuf.sp

.subckt pll_core_behav vdd vss ref bias_en ring_en div_en sspd_en fll_en ratio12
+ band0 band1 band2 preset c1_hold pfd_clear clk_cmd clk_dqs div_clk seen
+ params: count0=0

* oscillator and bias
Xbias vdd vss bias_en vctrl vbn vbp ibias bias_behav
Xring vdd vss vbn vbp ring_en band0 band1 band2
+ ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 ring_behav

* sampling loop
Xpulser vdd vss sspd_en ref refo samp sampb pulse pulser_behav
Xsampler vdd vss sspd_en ph0 ph180 samp sampb holdp holdn sampler_behav
Xgmpump vdd vss sspd_en ibias holdp holdn pulse vctrl gmpump_behav
Xfilter vdd vss vctrl c1_hold preset filter_behav

* frequency loop and lock monitor
Xdivider vdd vss div_en ph90 ph270 ratio12 div_clk divider_behav count0={count0}
Xpfd vdd vss div_en refo div_clk pfd_clear up dn seen pfd_behav
Xfllpump vdd vss fll_en up dn vctrl fllpump_behav

* clock outputs
Xcommand vdd vss ph0 ph180 clk_cmd outbuf_behav
Xstrobe vdd vss ph90 ph270 clk_dqs outbuf_behav
.ends pll_core_behav
