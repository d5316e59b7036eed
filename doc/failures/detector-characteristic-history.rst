Detector characteristic measured one period a lag
=================================================

What was seen
-------------

The model's detector characteristic came from 16 lags, one reference period each, visited alternately
either side of the middle. In a development run of ``signoff sim signoff/pll.toml model`` at the six
corner and ratio cases on the tree before the fix (schematic blocks, extracted ring), the samples landed
up to 1050 ps from the lags they were placed at and clustered near the lock point. At ss_1v71_105C ratio 12
the first pumped sample after enable read +12.8 fC at -69.3 ps between -9.5 fC at -73.4 ps and -6.3 fC at
-36.8 ps, a false stable zero, so the model did not relock there (relock_ns printed as the 50 us span).
The static sweep's gain read 0.125 fC/ps there against 0.094 fC/ps on a settled sweep.

Cause
-----

Three things added up.

* The reference edges were placed on the ring-alone run's edges, carried on at the period measured 40 to
  60 ns after the ring's enable. The ring's period still settles long after that. In the detector deck at
  tt_1v80_27C ratio 12 with vctrl held at the lock voltage it is 1665.6 ps at 40 ns, 1661.0 ps at 100 ns
  and 1660.6 ps (602.2 MHz) from 160 ns on, so each sample landed about 70 ps earlier than the one before
  (80 to 100 ps at ratio 8).
* Each sample's charge depends on the lag of the sample before it through the hold capacitors. The first
  sample after a step of lag carries about 0.13 of the charge step beyond its settled value (ss_1v71_105C
  ratio 12: +13.1 fC at +117.7 ps after a sample at +17.7 ps, against 11.7 fC settled). Steps of several
  hundred picoseconds give samples of the wrong sign, and the static sweep's alternating lags raised its
  gain.
* The probe that centres the static sweep estimated the zero from the wake sample, which pumps almost
  nothing wherever it lands, so the static sweep sat up to 115 ps off the zero and fitted its gain on the
  flat side of the curve.

Fix
---

Every sweep of the deck after the probe places its edges on the probe's ring edges, carried on along a
fitted exponential settling of the period, and lands within 5 ps of its lags. The static sweep holds
each of its four lags for two periods in rising order and fits the second sample of each, and the probe
leaves the wake sample out. The characteristic is one rising pass round the ring period, in 15 ps steps
within 150 ps of the static zero and in steps that double up to 250 ps elsewhere. The wake sample and the
first pumped sample stay off the curve. A check fails the bench unless the curve changes sign exactly
twice, rises without a fall of more than 3 % of its span from its least to its greatest charge across the
lock zero, has its zero within 10 ps of the static zero and its slope within 15 % of the static gain.

A development run of ``signoff sim signoff/pll.toml model`` at the six cases on the current tree
(schematic blocks, extracted ring, model figures) gave these characteristics against the static sweep.

==================  ============  ==============  ===========  ===========  ========
Case                Static zero   Static gain     Zero offset  Slope ratio  Relock
==================  ============  ==============  ===========  ===========  ========
tt_1v80_27C, 12     -14.27 ps     0.0742 fC/ps    -0.98 ps     1.116        1600 ns
tt_1v80_27C, 8      -64.65 ps     0.0388 fC/ps    +4.16 ps     0.964        1400 ns
ss_1v71_105C, 12    +18.11 ps     0.0934 fC/ps    -0.11 ps     1.016        1100 ns
ss_1v71_105C, 8     -58.28 ps     0.1277 fC/ps    +5.28 ps     0.987        1500 ns
ff_1v89_m40C, 12    -38.28 ps     0.0408 fC/ps    failed       failed       none
ff_1v89_m40C, 8     -61.37 ps     0.0419 fC/ps    +0.72 ps     0.983        920 ns
==================  ============  ==============  ===========  ===========  ========

At ff_1v89_m40C ratio 12 the check failed because the curve falls by 0.67 fC, 4.2 % of its 16.0 fC span,
from +44.5 to +59.2 ps (+2.44 then +1.77 fC) and rises in steps near the zero, where the gain is the
lowest of the six cases. The model did not run there. At that corner the settled curve itself disagrees
with the static sweep. It bends at the zero (about 0.026 fC/ps before it and 0.047 fC/ps after it), and
near the zero the first sample after a 50 ps step still reads up to 2.2 fC above the second at the same
lag (+3.0 fC settled at +40 ps). The figures also move with the time step. At 100 steps a ring period
in place of 50, the static zero reads -34.6 ps and the gain 0.0370 fC/ps, and the characteristic rises
without a fall and with its fitted zero 0.5 ps from the static zero, but with 1.33 times that slope, so it
still fails.

Not fixed yet: at ff_1v89_m40C ratio 12 the check fails, so the model and the loop bench fail there.
On the tree before the fix the lock voltage was read from a 40 to 60 ns window of the ring-alone run
while the ring still settled, so at the held lock voltage the ring settled 2.2 MHz fast at tt_1v80_27C
ratio 12 and 1.8 MHz fast at ratio 8. The detector deck still starts its ring by the enable edge.
