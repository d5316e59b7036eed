FLL damping figure without a lock point in the lock band's tuning
=================================================================

What was seen
-------------

The model bench at tt_1v80_27C ratio 8 ended with "no band reaches ratio x f_ref inside the control window"
once it printed the FLL's damping, so none of its rows had a value.

Cause
-----

Outside the gain table's run the bench hands the model only the lock band's last three tuning points from
the lock search. There they lay at 0.684 to 0.744 V and 401.05 to 430.66 MHz, just above the 400 MHz
target, because the search's fit placed the lock at 0.6818 V, half a step below its first point. The damping
figure looked the lock point up in that tuning and found none.

Fix
---

When the lock band's tuning points do not bracket the target, the damping figure takes the band at the
bench's own measured lock point and Kvco (test with three points above the target). The bench at
tt_1v80_27C ratio 8 then printed 0.748.
