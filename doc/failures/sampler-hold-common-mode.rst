Sampler hold lagged the slope buffer
====================================

What was seen
-------------
In the first detector testbench at tt_1v80_27C and 600 MHz, the hold capacitors
crossed zero 210 ps after the slope buffer node and the sampled slope was
1.27 mV/ps against the 2.3 mV/ps target, while the slope node itself ran at
9.5 mV/ps.

Cause
-----
The slope buffer was an NMOS steering pair with load resistors to vdd, so the
hold common mode sat near 1.4 V. There the nfet of the complementary switch has
almost no gate drive and the pfet loses most of its drive to body effect, so the
switch resistance with the 100 fF hold capacitor formed a slow pole and the hold
capacitor no longer loaded the slope node.

Fix
---
The slope buffer was turned over: lvt pfet tail and steering switches with load
resistors to vss, so the hold common mode is about 0.4 V, where a W=4 nfet switch
gives a lag near 25 ps. The slope then follows the tail current over the node
capacitance including the hold capacitor. The same run now gives 2.0 mV/ps at
the hold node before the tail was resized.
