FLL that never goes quiet on a drifting ring
============================================

What was seen
-------------

In the logic bench case cold_start_fll_drifting (tt_1v80_27C ratio 12, band 3 searched, the ring drifting
0.1 MHz/us from the start of the FLL) the PFD never stayed quiet for 64 periods. The FLL ran through its
timeout and the extension (768 periods) and the sequencer set cal_fail. Without the drift the FLL goes
quiet after 148 periods, and from band 0, with the ring's lock point 0.31 V below the preset level, after
369 periods against the 384-period timeout (case cold_start_fll_far). Development run
``build/dev/logic/final``, model plant.

Cause
-----

Not analysed yet. A drifting ring needs a standing phase error at the PFD for the FLL to follow it. The
pump gear gates the FLL pump to one period in up to 32 when the count is on target without a quiet run,
and that raises the standing error. Either may hold the divided edge outside the 0.4 ns dead zone.

Not fixed yet
-------------

The case stays as a listed miss. The sampling loop alone follows the same drift in lock (drift_in_lock).
