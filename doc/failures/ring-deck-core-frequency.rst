Ring decks slower than the ring in the whole core
=================================================

What was seen
-------------

At the lock vctrl that the ring-alone decks found, the ring in the whole transistor core ran fast: in the
loop bench's ten-period check at tt_1v80_27C ratio 12 the lag walked about 60 ps a period (about
3000 ppm), and a 3 us closed-loop run of the whole core from that vctrl settled 7.5 mV lower (the design
review's V16).

Development decks at tt_1v80_27C, band 3, vctrl held at that lock, 0.7938 V (extracted ring, schematic
blocks), on the current tree:

- The ring deck of the lock search (receivers on every tap) read 600.04 MHz 35 to 50 ns after the enable
  edge, as the search reads it, 601.80 MHz 59 to 99 ns after it, and 602.36 MHz from 150 ns on, 3900 ppm
  above the search's reading. The same deck at ss_1v71_105C (band 0, 0.745 V) and ff_1v89_m40C
  (band 7, 0.809 V) settled at 602.40 and 602.77 MHz.
- vbp sat at 0.7397 V before the edge, rose to 0.775 V within 4 ns after it and came back with a time
  constant of about 24 ns at tt_1v80_27C (35 to 40 ns at ss_1v71_105C).
- The whole core with the same vctrl held and its pumps disabled ran 376 to 391 ppm faster than the ring
  deck in the same windows. Putting the core's blocks on the ring deck one at a time, 59 to 99 ns after
  the edge: the two clock buffers with their output loads +263 ppm, with the disabled divider too
  +295 ppm, the pulser, sampler and lock detector alone +75 ppm, all of them +374 ppm against the core's
  +388 ppm.

Cause
-----

Three things, all in the benches. The lock search read the frequency 35 to 50 ns after the enable
edge, while vbp was still recovering from the edge's kick (the ring's own start tail, see the note on
the ring's start settling), so it read the ring 0.4 % slow at every corner; the check and the
closed-loop runs see the settled ring. The receivers that stood in for the clock buffers, divider,
sampler and lock detector drive only 2 fF, so their inputs put more Miller charge on the taps than the
real blocks' inputs do, whose outputs carry the blocks' next stages; that slowed the deck's ring a
further 390 ppm. And the search ran at 50 steps a cycle of 1.1 times the target while the check and the
settling run take 50 steps of 1.05 times it: at 50 steps a cycle the ring reads about 0.2 % slow (the
error goes as the step squared: 599.79, 599.91 and 600.01 MHz at steps for 600, 630 and 660 MHz, and
600.86 MHz at 100 steps of 660 MHz), so the core in the check ran 160 ppm slower than the search's ring
at the same vctrl (9.6 ps of lag in 60 ns before the detector's enable).

Fix
---

The ring decks carry the core's own next stages on the taps: both clock buffers with the core's output
loads and the divider, disabled; a loaded deck adds the pulser, sampler and lock detector as before, and
the light deck of the lock search keeps one receiver each for the sampler and the lock detector. The
band search and the lock search start the ring enabled throughout from ph0 and ph180 50 mV either side
of mid-supply, which leaves vbp unkicked: 20 to 40 ns after the start the ring reads within 60 ppm of
its settled frequency at the three corners. The start delay and the ring's edges for the detector come
from a run started by the enable edge at the lock vctrl and 30 mV either side. The lock search and the
check's start run take the whole-core runs' time step.

Development runs at ratio 12 on the current tree, extracted ring and schematic blocks:

- Whole core with vctrl held at the mended decks' lock, against 600 MHz, 150 to 220 ns after the
  enable edge and at the same step: +145 ppm at tt_1v80_27C, +127 ppm at ss_1v71_105C (still settling
  there, about +190 ppm settled) and -149 ppm at ff_1v89_m40C.
- Lock vctrl from 0.7938 to 0.7871 V at tt_1v80_27C, from 0.7450 to 0.7371 V at ss_1v71_105C and from
  0.8088 to 0.8034 V at ff_1v89_m40C; Kvco from 332.5 to 366.0, 316.4 to 340.3 and 425.0 to
  438.9 MHz/V.
- The check's lag walk (``check_drift_ppm``): -272.9 ppm at tt_1v80_27C and -349.8 ppm at
  ss_1v71_105C in ``signoff sim`` of the loop bench, +14.8 ppm at ff_1v89_m40C in a run of its lock
  point, static sweep and check alone (the loop bench stops there in the detector's characteristic). At tt_1v80_27C and ss_1v71_105C most of it is the loop pulling the ring in
  from its start 50 to 60 ps late (the lag crosses the lock point within the check); at ff_1v89_m40C,
  gain code 0, the lag holds within 9 ps.
- The lock point costs 44 s of CPU at tt_1v80_27C (band search 13.9 s, search 13.7 s, start run
  16.6 s) against 16 to 20 s, 39 s against 17 s at ss_1v71_105C and 57 s against 27 s at
  ff_1v89_m40C.

Not fixed yet: with the start now near lock, the check's correction test (the mean vctrl step over
periods 2 to 8 against the mean lag) fails at tt_1v80_27C and ss_1v71_105C, since the steps carry the
filter's proportional share, which falls as the lag is pulled in, and the ripple's decay.
