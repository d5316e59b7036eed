Lock flag raised while the loop still settles
============================================

What was seen
-------------

The logic bench checks every period in which locked is asserted against the lock definition of the loop
bench: the mean ring frequency over the last 25 whole reference periods within 2 ppm of N times 50 MHz, and
the lag inside the lock detector's window. The flag may trail the plant by six periods (the decision
latency and the two wrong samples of a slip). With lock claimed after 64 good samples, 38 cases of the
development run ``build/dev/logic/bench2`` failed on this check alone (model plant). In most of them the
flag came 7 to 34 periods before the mean frequency fell within 2 ppm, at 2.0 to 12.3 ppm. The band-edge
cold start with the target 0.25 V below the preset level in band 4 at ratio 8 got the flag after 64 good
samples of the first overshoot, 184 ppm off, and the loop then rang out of the window and back over the
next 100 periods.

Cause
-----

The lock monitor flagged lock after 64 consecutive samples with quad and inwin high. At the low bandwidths
of the band edges the loop rings with a period of 100 to 200 reference periods, so 64 samples inside the
window can fall within one swing. At tt_1v80_27C ratio 8 the lock point also sits at the lower edge of the
window (the design review's V3), so a small swing below it is outside inwin.

Fix
---

The monitor now claims lock after 128 good samples (2.56 us). In the development run
``build/dev/logic/final`` the cases of the earlier run that failed on this check alone drop from 38 to 5.
The band-edge cold starts at ss_1v71_105C, added in that run, fail it in six more cases (the note on cold
starts at the top of a band at the slow corner).

Not fixed yet
-------------

The five that remain:

.. list-table::
   :header-rows: 1

   * - Case
     - Periods flagged out of lock
     - Worst mean frequency error
   * - band_step (band 6 at 1.40 V)
     - 101, of which 95 outside inwin
     - 79 ppm
   * - drift_in_lock (0.1 MHz/us)
     - 44
     - 9.2 ppm
   * - drift_past_band_edge (0.25 MHz/us)
     - 4529, of which 3937 outside inwin
     - 351 ppm
   * - band_edge_tt_1v80_27C_ratio12_band0_top
     - 8
     - 2.0 ppm
   * - band_edge_tt_1v80_27C_ratio12_band4_bottom
     - 9
     - 2.1 ppm

In the band-step case the stepped band locks at 1.40 V, where the loop rings by plus or minus 40 ps with a
period of about 220 reference periods, and the good run of 128 samples fits in the half swing inside the
window. A loop that follows a drift moves its lag as it adapts, so its mean frequency over 0.5 us is off by
several ppm while it holds phase. In lock the monitor reads only the quadrature sign, so a lag outside the
window is not reported until the loop slips. Dropping the flag after samples outside the window was not
done, because at tt_1v80_27C ratio 8 the settled lock point lies within a picosecond of the window's edge
and the flag would chatter. The cases stay as listed misses.
