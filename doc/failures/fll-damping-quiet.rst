FLL damped at 1 or more never goes quiet
========================================

What was seen
-------------

With the FLL pump's current code chosen for the centre of the damping range 0.7 to 1.5 (1.02), the table
run on the logic's parameter files (model) gave an FLL that never went quiet in band 7 at ff_1v89_m40C,
ratio 12 (damping 0.99 at code 3), while codes 0 to 2 there (0.52 to 0.84) went quiet after 1.4 to 4.0 us.
The FLL alone in the model, in the band that each corner's search picks, with the pump current set for a
given damping (``build/dev/fll/quiet_scan.py``, model, 3000 periods), went quiet at every corner and ratio
for a damping of 0.5 to 0.9 and at none for 1.0 to 1.5:

================ ===== ===== ===== ===== ===== ===== ===== ===== =====
case             0.5   0.6   0.7   0.8   0.9   1.0   1.1   1.3   1.5
================ ===== ===== ===== ===== ===== ===== ===== ===== =====
ff_1v89_m40C 12  4.08  4.28  2.42  3.28  1.78  never never never never
ff_1v89_m40C 8   18.36 11.82 10.32 6.68  4.72  never never never never
ss_1v71_105C 12  4.20  4.54  2.42  3.20  1.60  never never never never
ss_1v71_105C 8   4.32  4.78  2.52  3.46  1.68  never never never never
tt_1v80_27C 12   4.38  2.46  2.62  1.28  1.76  never never never never
tt_1v80_27C 8    6.96  6.24  3.58  3.44  2.06  never never never never
================ ===== ===== ===== ===== ===== ===== ===== ===== =====

(time to the last pulse past the dead zone before 64 quiet periods, us).

Cause
-----

For a frequency step, the phase error of a second-order charge-pump loop is
dw / (s^2 + 2 zeta wn s + wn^2), which changes sign only for a damping below 1. At 1 or more the divided
edge approaches the reference from one side, so it creeps up to the dead zone's edge from outside and a
pulse just past the zone passes every period (the note on the FLL that parks on the edge of the dead
zone saw the same at 1.1 and 2.5). Only an FLL damped below 1 overshoots into the zone and goes quiet.

Fix
---

The table keeps the architecture's range, 0.7 to 1.5, as its first aim, and then aims at 0.7 to 0.9, where
the FLL goes quiet, at the searched corners first (``FLL_QUIET_RANGE`` in the design). On the logic's
parameter files 12 of the 27 lock points land in 0.7 to 0.9, among them five of the six searched bands
(0.76 to 0.82); band 7 at ff_1v89_m40C ratio 8 stays at 1.31, at code 0, since the same band and code
serve tt_1v80_27C ratio 8 at 0.76, and its FLL in the model never goes quiet there, as before, leaving it
to the logic's pump gear. A range of 0.7 to 1.5 still allows a damping that never goes quiet: the range
that the FLL needs is about 0.6 to 0.9.

Not run
-------

The transistor FLL (divider, PFD and pump on the core); the damping with the FLL's gear gating the pump.
