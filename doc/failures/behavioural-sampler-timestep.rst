Lock point moved with the time step
===================================

What was seen
-------------

With a 100 Ohm sampling switch on the 100 fF hold capacitors (10 ps time
constant), the ratio 12 phase step of ``loop_behav.sp`` settled to a lock
point of -218.5 ps at 50 steps a cycle and -227.2 ps at 200 steps a cycle
(a development deck of the behavioural models, not kept), and 25 steps a cycle gave
-214.4 ps. The per-cycle scatter in lock was 3.5 ps peak to peak at 50 steps
a cycle and 0.3 ps at 200. The settling itself changed by one reference
cycle. A smoother turn of the slope buffer made no difference (-221.0 ps
against -231.4 ps).

Cause
-----

The switch opened within a few picoseconds, faster than one time step of
33 ps, so the held voltage depended on where the last tracking step fell.

Fix
---

The switch is 1 kOhm (100 ps), closer to a transmission gate on 100 fF. The
lock point moves by about 90 ps, which the deck's ``lockoffset`` follows,
and 50 and 200 steps a cycle now differ by 3.7 ps on average (4.7 ps at
most) with the same settling time. A transistor loop bench has the same
hazard at its sampling switch, so its static phase figure needs a run at
200 steps a cycle beside the 50-step run.
