Divider stalls under a coarse time step
=======================================

What was seen
-------------

A low-frequency run of the divider bench at ss_1v71_105C, with the step
limited to 50 steps a cycle, showed ratio 8 stuck at every input from 2 to
50 MHz (no output edge in the window), while ratio 12 divided correctly.
At 50 MHz the step was 0.4 ns. Rerun with a 0.1 ns or a 0.04 ns step, the
same circuit divided by 8 with an output period of exactly 160 ns.

Cause
-----

The last stage is two TSPC flip-flops on one clock, with the first feeding
the second. The second flip-flop must discharge its middle node before the
data from the first reaches its input stage. Both happen within about
100 ps of the clock edge, and a 0.4 ns step lets the simulator resolve the
race in the wrong order. The circuit itself was not at fault.

Fix
---

The bench limits the step to 40 ps below 1250 MHz, as well as 50 steps a
cycle. The schematic also gained two minimum inverters between the first
and second flip-flop of the last stage and a stronger driver on that
stage's clock, which widen the hold margin. With both changes the divider
divides by 8 and 12 from 5 MHz (ss_1v71_105C, 50 ps step) to at least
1400 MHz (ss_1v71_105C), which also bounds the low-frequency limit set by
leakage of the dynamic nodes at 105 C below 5 MHz.
