Slope buffer tail out of saturation
===================================

What was seen
-------------
The slope buffer's tail (lvt pfet, L 1, W 140) is meant as a current
source, so that the slope is the tail current over the node capacitance.
In the detector deck with vctrl held (schematic blocks, extracted ring,
``build/dev/pathmatch/ops.py``, run folders ``runs/ops_*``), its source-drain
voltage at the falling zero crossings of the slope node, less its VDSAT as
the model reports it, reads -101 to +129 mV at ss_1v71_105C, ratio 12, and
-206 to -32 mV at ff, 1.71 V, 105 C, ratio 8. Over the whole cycle it spans
0.18 to 0.48 V against a VDSAT of 0.29 V at ss_1v71_105C and 0.14 to 0.53 V
against 0.35 V at ff, 1.71 V, 105 C.

In the pulser, the four-unit source of the first pulse ramp reads -31 mV
at a quarter of vdd on its ramp and +126 mV at half of vdd at ff, 1.71 V,
105 C, and +192 mV or more at ss_1v71_105C; the one-unit source of the
second ramp keeps at least +395 mV.

Cause
-----
The tail node sits one steering pfet's source-gate voltage above the slope
node that takes the current, and the loads carry that node up to about the
tail current times 1.8 kOhm, so at 1.71 V little is left for the tail.

Fix
---
None yet. A lower load level or lvt steering devices would give the tail
room; either moves the hold common mode, the pump's input point and the
slope, and needs the detector rerun.

Not run
-------
tt_1v80_27C and ff_1v89_m40C, and the same check on the present pulser
(the tail belongs to the sampler, which is unchanged).
