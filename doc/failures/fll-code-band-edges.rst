FLL code too low at the flat top of a band
==========================================

What was seen
-------------

On the logic bench with the FLL pump's current code from the table (development run
``build/dev/fll/logic``, model plant, the logic's parameter files with the candidate pump's currents)
27 of 103 cases fail, as on the tree before the change (run ``build/dev/fll/logic_head``, same bench on
the committed files), but not the same 27. Two pass now: the tt_1v80_27C ratio 12 band 0 top edge (flagged
while settling before) and the FLL with a drifting ring (cold_start_fll_drifting). Two fail now: the
tt_1v80_27C ratio 8 band 0 and band 2 top edges, where the FLL never goes quiet and the sequencer ends in
cal_fail. The band-step case, which failed on its false-lock check before, now ends in cal_fail in the
stepped band 6 (code 0). At ss_1v71_105C the same 15 band-edge cases fail: three that were flagged while
settling now never lock (ratio 8 band 2 and band 4 top, ratio 12 band 2 bottom), and one that never
locked is now flagged while settling (ratio 12 band 5 bottom), so 11 never lock against 9.

Cause
-----

The table's code comes from each band's Kvco at its lock point at the three corners. The band-edge cases
scale the ring so that the target sits 0.25 V above the preset level, on the flat top of the present
ring's bands: band 0 and band 2 at ratio 8 give 76 and 65 MHz/V at 1.15 V before the scale of 0.467
(about 35 MHz/V after it), against 885 to 915 MHz/V at the lock points that set their code 1 (36 uA).
The damping there is about 0.2, and the FLL does not go quiet within its timeout. The band-step case
locks band 6 at 1.40 V, where the tuning gives 39 MHz/V, with 24 uA. The fixed pump's 95 uA gave about
1.6 times the damping at each of these points.

Not fixed
---------

No code choice from the lock points can see these cases: over the lock region (lock vctrl plus or minus
0.25 V) the present ring's Kvco varies 10 to 100 times (the design review's V1 and V7), so a code for the
whole region does not exist. The cases stay as listed misses until the ring follows its current, when
Kvco/f varies by at most 1.3:1 over the region and the lock point's code holds over it. A table over
the lock region was not tried.
