Hold switch resistance near mid supply
======================================

What was seen
-------------
An AC check of the filter at tt_1v80_27C gave 1.72 kOhm through the hold
switch at vctrl = 0.85 V and 1.55 kOhm at 1.2 V, half of the 3.5 kOhm zero
resistor.

Cause
-----
The hold transmission gate was W = 3 um nfet and 6 um pfet. Near mid supply the
nfet has little overdrive once body effect is counted, and the pfet with its
standard threshold near 0.9 V barely conducts.

Fix
---
The switch is now W = 16 um nfet and 32 um pfet at minimum length, which gives
0.09 kOhm at 0.5 V and at most 0.31 kOhm across the control window, with a
larger inverter on its gate.
