Static search stepping over the zero of a mismatch sample
=========================================================

What was seen
-------------

In a run of ``signoff sim signoff/pll.toml detector --corner tt_1v80_27C --at ratio=12 --samples 10``
(schematic blocks, extracted ring, gain code 1), sample 7 (seed 7) failed with "net charge never rises
through zero with lag over 98 to 271 ps (charge 3.31 to 10.7 fC)", so the static_phase_error row got no
value from it.

Its first static sweep read -16.7 to -10.3 fC from -171 to +0.5 ps. The search carried the least charge to
zero along the slope to its neighbour, 0.05 fC/ps on the flat negative side, and moved to +236 ps. The two
sweeps after that read +2.1 to +11.4 fC from +98 to +312 ps. The samples of the first sweeps already
bracketed the zero between +0.5 and +98 ps, but each sweep was judged on its own samples.

Cause
-----

This sample's zero lies far from the nominal one. Rerun with the sample's header and seed on the current
tree (the detector bench's Python pieces, settled static sweep and the whole-period characteristic), the
static zero is at +66.1 ps with a gain of 0.118 fC/ps, against -14.3 ps and 0.074 fC/ps without mismatch
in the model bench at the same corner. At the nominal zero the sample's net charge is about -10.5 fC a
period. The whole-period characteristic
rises through zero once, at +61.9 ps, with a slope of 0.134 fC/ps, and falls through zero once, near
+690 ps, so no second zero lies in the search's way.
The devices that carry the offset are not identified, since no run took the mismatch apart by device.

Under this sample's mismatch the detector's memory of the previous sample is also larger. Held for two
periods after a 50 ps step, the two samples at one lag read -2.8 and +2.8 fC (+72.6 ps), and -4.4 and
+0.1 fC (+48 ps), against 0.2 to 1.6 fC apart without mismatch.

Fix
---

The static search keeps every sample it has taken. A sweep that does not bracket the zero moves to the
zero that all samples so far bracket, nearest its centre, and only without such a pair to an estimate from
its own samples. After three sweeps with no zero, one pass round the whole ring period looks for the
bracket, so a zero anywhere in the period is found. The probe no longer estimates from the wake sample.
With the same header and seed, the search finds the zero in its second sweep. The static error reads
+66.1 ps, inside the specification's 100 ps. The whole detector bench with ten samples was not rerun.
