Gain code that left the fast corner's lock point too slow
=========================================================

What was seen
-------------

With the new gm pump and the gain table regenerated from the model bench at the three corners (design
inputs, development run), the loop bench at ff_1v89_m40C ratio 12 did not lock: the settling run's mean
frequency over its last 0.5 us read 4.6 ppm against 2, with a final error of -33 ps, and the model's own
response from the same starts settled only after 2600 ns or not at all. The table gave band 7 at ratio 12
code 0, whose lock point has a bandwidth of 1.03 MHz (sampled loop) and a charge gain of 0.032 fC/ps.

Cause
-----

The table chose the code that minimised the worst ratio of bandwidth to target over the lock point and
0.15 V either side. Band 7 at the fast corner is steep below its lock point (3.3 MHz at 0.63 V with code 0),
so the drift point set the code and left the lock point itself below the specification's 1.5 MHz. The
former pump's code 0 carried more charge at that corner, so the same rule had passed.

Fix
---

The table now keeps only the codes that hold at least 1.5 MHz at every lock point of the band, then
minimises the worst ratio as before (test on the development run's parameters,
tests/cases/model/ff_ratio12_steep.json). Band 7 at ratio 12 takes code 1 (1.70 MHz at the lock point)
and band 3 takes code 2 (1.97 MHz at tt_1v80_27C). The loop bench then locked at ff_1v89_m40C ratio 12,
and the model relocks there in 1260 ns against 2660 ns.
