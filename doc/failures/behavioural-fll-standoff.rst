Frequency loop and sampling loop in a standoff
==============================================

What was seen
-------------

The cold start of ``loop_behav.sp`` (ratio 12, band 1, vctrl 1.0814 V so the
ring starts at 690 MHz, both loops on) reached 600 MHz within 0.1 % after
23.1 us and a steady phase after 23.8 us, but it did not end in the expected
state. The sampling loop held the ring 35 ps away from its own lock point
(-274.3 ps against -309.2 ps from the reference edge), and the pfd passed a
0.61 ns dn pulse to the frequency pump in every reference cycle to the end of
the 25 us run, so seen could never stay low. An earlier run with the divider
started at another count ended the same way, with 2.08 ns pulses and a
standing error of 106 ps. Started in lock with the frequency pump on and the
divider two or three counts late (``behavioural/standoff.sp``), the loop stayed on its lock point for the whole 2 us, with 1.0 ns
passed up pulses and a 58 ps standing error, or 2.6 ns pulses and 162 ps.

Cause
-----

The sampling loop captures the first lock point it meets as the frequency
comes in, and the divided edge is then wherever that lock point puts it. A
lock point outside the 2 ns dead zone is held against the frequency pump,
because the sampling loop's charge gain (0.092 fC/ps, up to about 20 fC a
cycle when its detector saturates) is far above the pump's 5 uA (5 fC per
ns of passed pulse). The pump can pull the ring off a lock point only when
the pfd pulse passes about 6 ns, so lock points with the divided edge
between 2 ns and 6 ns from the reference are held with a standing phase
error. A dead zone that contains a lock point does not prevent this, since
the loops never reach it.

Fix
---

None in the models, because the remedy changes the architecture and needs its
review. Candidates are a handoff in sequence (the frequency loop alone until
the pfd is quiet, then the sampling loop alone), with a lock-monitor dead zone
wider than the pump's by more than half a ring period at every corner, or a
lock monitor that looks for slips of the divided edge instead of any passed
pulse. The logic bench must include this standoff as a case.
