Gm pump dump follower
=====================

What was seen
-------------

The geometric code on repeated units (``build/dev/gm3/xschem/gmpump.sch``, first version, netlist
``build/dev/gm3/v1_gmpump.spice``) met step, span and zero in DC, but in the detector bench at
tt_1v80_27C, ratio 12, code 1 (build/dev/gm3/v1_det_tt12) the probe read -50.8, -33.4, -30.5 and
-25.1 fC a period at lags of -70.8 to -9.9 ps and put the lock near +167 ps, and two samples at the same
lag, one after the other, read +0.4 and +36.8 fC (+92 ps) and -10.1 and +3.5 fC (+15 ps).
The bench still printed figures (+5.1 ps and 0.389 fC/ps at tt, +41.2 ps and 0.360 fC/ps at ss_1v71_105C,
build/dev/gm3/v1_det_ss12), about five times the charge gain of the second attempt, from charges that
depend on the sample before.
This is the signature of the first attempt (build/dev/gmlock/cand_tt), which shares this output stage.

Cause
-----

Between pulses every leg steers to the dump node, which carries the legs' whole signal current: source
legs copy the holdn branch and sink legs the holdp branch, so the dump takes about 2 x 151/94 of a
branch's swing, some 14 uA at 150 mV of held difference and more while the sampler tracks.
The follower that holds the dump at vctrl has a 5 uA tail, so it cannot hold it: the dump and every
sink leg node sat at 0.05 to 0.36 V against vctrl at 0.787 V (scratch copy of the probe deck with the
pump's internal nodes, build/dev/gm3/scratch/probe_gm3).
At each pulse the selected legs' nodes jumped to vctrl, a charge of tens of fC, and the dump's level at
that instant depended on the periods before.
The second attempt has the same follower; its dump also fell to 0.15 V within the hold, but came back
while the sampler tracked, so its pulses started at 0.84 to 0.85 V (build/dev/gm3/scratch/probe_gm2).

Fix
---

The follower's tail, input pair and loads are six repeated units of the old ones (30 uA tail), and the
pfet loads are W4/L1, so that the input pair keeps its drain at vctrl 1.2 V.
After the first period the dump then stays between 0.68 and 0.81 V (vctrl 0.787 V; the second
attempt's between 0.12 and 0.89 V) and within 5 mV of vctrl at each pulse, and the same probe reads
+2.6, +1.8 and -1.6 fC (build/dev/gm3/scratch/probe_f30, scratch netlist with the six-unit follower);
a 15 uA tail still left the dump at 0.49 V for the first pumped period (probe_f15).
The pump draws 134.8 uA at tt, vctrl 0.85 V (106.3 uA for the second attempt, DC, build/dev/gm3/op).

Runs
----

Detector bench, ratio 12, final candidate with the extracted ring, code from the table
(build/dev/gm3/det_tt12, det_ss12, det_ff12):

============= ==== ============ =========== ========================================
corner        code static error charge gain worst repeated lag (two periods each)
============= ==== ============ =========== ========================================
tt_1v80_27C   1    -39.1 ps     0.0640 fC/ps +37.0/+35.8 ps: +5.53/+5.18 fC
ss_1v71_105C  2    +5.1 ps      0.0824 fC/ps -63.5/-63.4 ps: -4.50/-5.41 fC
ff_1v89_m40C  0    -58.6 ps     0.0465 fC/ps -77.4/-77.6 ps: -1.58/-1.10 fC
============= ==== ============ =========== ========================================

Each static search bracketed its zero in its first sweep.
The repeated lags differ about as much as the second attempt's (up to 0.87, 0.73 and 0.49 fC at tt,
ss and ff), which share the sampler's hold capacitors.

Hazards
-------

Near vctrl 0.5 V the follower's tail leaves saturation and carries only 9 uA at ss_1v71_105C and 6 uA
at ff_1v89_m40C (DC, code 4, build/dev/gm3/op), so a lock point near the bottom of the window gets the
weak dump back; no detector run was made there.
The static error moved by -14.5, -9.2 and -18.6 ps against the second attempt at tt, ss and ff (a net
charge of 0.75 to 0.93 fC a period at zero lag); the cause was not isolated.
The first pulse after enable (the bench's wake sample) pumps +3.7 to +4.0 fC against +0.2 to +1.0 fC.

Not run
-------

Ratio 8; the detector bench under mismatch; the loop, model, spur, leak, power and standby benches and the
crossings; a detector run with the lock near either end of the window; the gain table was not refilled
for the geometric code.
