wrdata sample with the ring 80 ps behind the reference
* reference rising through 0.9 V at 5 ns and 25 ns, 100 ps edges
vref ref 0 pulse(0 1.8 4.95n 100p 100p 9.9n 20n)
* 600 MHz taps whose differential falls through zero 80 ps after each reference edge
vph0 ph0 0 sin(0.9 0.9 600meg 0 0 {180 - 360*600e6*(5.08e-9)})
vph180 ph180 0 sin(0.9 -0.9 600meg 0 0 {180 - 360*600e6*(5.08e-9)})
.option method=trap
.tran 25p 30n 0 25p
.control
set ngbehavior=hsa
run
set wr_singlescale
set wr_vecnames
wrdata wrdata_lag80.txt v(ref) v(ph0) v(ph180)
.endc
.end
