Logic bench cases at the fast corner
====================================

What was seen
-------------

In the development run ``build/dev/logic/final`` (model plant, parameters of the last gain-table run) five
cases at ff_1v89_m40C never flag lock. The cold start at ratio 8 and the standby exit case at ratio 8
(which first needs that cold start) end in cal_fail, because the FLL in band 7 never goes quiet. The cold
start and the standby exit case at ratio 12, and the fast ring at ratio 8 (tuning times 1.06), cycle
between acquisition and the FLL and end in cal_fail or time out, because inwin is low at the lock point.

Cause
-----

At ratio 8 the FLL in band 7 is overdamped and parks its divided edge just outside the dead zone (the note
on the FLL that parks on the edge of the dead zone). In the other three the lock detector's window misses
the lock point at this corner (the note on the lock window narrower than its reference difference, and the design
review's V3).

Not fixed yet
-------------

Both are answered by the later redesign of the oscillator and its FLL pump. The logic bench keeps the five
cases in its failure count and prints them as fast-corner misses.
