FLL that never goes quiet in band 7 at ratio 8
==============================================

What was seen
-------------

In the model with the parameters measured at tt_1v80_27C and ff_1v89_m40C, ratio 8, the FLL alone in the
searched band 7 settles in frequency but its PFD passes a pulse again and again, so it never stays quiet
for 64 periods (model bench parameters of the gain-table run, commit d93fcb7). At ratio 12 it goes quiet in
1.1 to 5.3 us.

Cause
-----

A pulse just past the 0.36 ns dead zone drives 95 uA through R for its width, and with Kvco near 330 MHz/V
the proportional step moves the divided edge by more than the dead zone in one period, so the loop hops
from one side of the zone to the other.

Fix
---

Not fixed. The proportional kick has to shrink at high Kvco, for example by scaling the FLL pump with the
gain code as the plan allows. Listed as open.
