behavioural detector characteristic
.param vdd=1.8
.include pll_core_behav.sp
* ring at 600.5 MHz against a 50 MHz reference, so each sample slides 16.6 ps
.param vc={0.85+ln(600.5e6*1.15/720e6)/0.42}
Vvdd vdd 0 1.8
Ven en 0 1.8
Voff off 0 0
Vvc vctrl 0 {vc}
Xbias vdd 0 en vctrl vbn vbp ibias bias_behav
Xring vdd 0 vbn vbp en en off off ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315 ring_behav
Rib ibias 0 60k
Vref ref 0 PWL(0 0 10n 0 10.1n 1.8 20n 1.8 20.1n 0 30n 0) r=10n
Xpulser vdd 0 en ref refo samp sampb pulse pulser_behav
Xsampler vdd 0 en ph0 ph180 samp sampb holdp holdn sampler_behav
.option method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 33.333p 4.1u 0 33.333p
wrdata detector.txt v(ref) v(ph0) v(ph180) v(holdp) v(holdn) v(pulse)
rusage trantime
.endc
.end
