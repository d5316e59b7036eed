Lock window narrower than its reference difference
==================================================

What was seen
-------------

With held inputs stepped by 4 mV a period about 0.28 V (tt_1v80_27C, a development deck not kept in the project), the window comparators gave inwin high up to 102 mV of held differential and low from 106 mV, while the reference divider put 118 mV between refh and refl.

Cause
-----

Likely cause, not isolated by a run: each comparator sums the currents of a hold input and a reference input on each side. The references sit at the divider's 0.35 V, the held common mode near 0.28 V, so the hold inputs have more overdrive and more transconductance than the reference inputs, and the reference difference counts for less than its face value. The comparators also kick the divider nodes by up to 40 mV common mode during evaluation, even with 50 fF on each.

Fix
---

The middle resistor was lengthened from 23 um to 26 um (about 130 mV between the references) to bring the edges near the 115 mV wanted, about 50 ps of phase at 2.3 mV/ps. The same deck then gives inwin high from -114 mV to +114 mV and low at 118 mV. The edge still moves with the held common mode, so the window in ps is a bench figure at each corner, not a design constant.
