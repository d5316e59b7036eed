Filter values miss the 2.1 MHz closed-loop bandwidth
====================================================

What was seen
-------------

With R 3.5 kOhm, C1 100 pF and C2 4 pF, the loop gain of the behavioural
models (gm 20 uS, 2.3 mV/ps, tau_p 2 ns over 20 ns, Kvco/f 0.42 /V, a 100 Ohm
hold switch, the T_ref/2 sampling lag and 1.5 ns of pulse and tracking delay)
crosses over at 1.13 MHz with 58.0 degrees of margin, and the closed-loop
-3 dB bandwidth is 1.77 MHz with 2.2 dB of peaking (``behavioural/loop_numbers.py``). The sampled slope that the detector bench measures
(2.14 mV/ps) lowers these to 1.07 MHz, 57.4 degrees and 1.65 MHz. The
transient agrees: an 80 ps phase step at ratio 12 in ``loop_behav.sp``
overshoots by 18.2 ps and enters the 20 ps band after 171 ns, against
18.5 ps and 163 ns from the linear model with the measured slope.

Cause
-----

Halving R from the first plan's 7 kOhm halved the crossover as well. At
about 58 degrees of margin the -3 dB bandwidth is about 1.55 times the
crossover, not twice it, so the loop lands at 1.76 MHz. The spread budget of
0.71 then reaches 1.25 MHz, below the 1.5 MHz floor of the specification.

Fix
---

R 4.2 kOhm, C1 88 pF and C2 3.5 pF give a crossover of 1.32 MHz, 59.5 degrees
of margin and a closed-loop bandwidth of 2.10 MHz, with the zero at a third
of the crossover and C2 at C1/25 as before. The filter model keeps the values
of the block table until they are changed there, and takes r, c1 and c2 as
instance parameters for the trial.
