Pump leaked into vctrl when disabled
====================================

What was seen
-------------
The leakage testbench at ss_1v71_105C gave 0.6 pA into vctrl with the pump
enabled and the pulse low, but 105 to 162 pA with en low across the control
window, three times the 50 pA budget for the whole detector.

Cause
-----
With en low the dump divider was off and the dump switches were on, so the
dump node and the source branch floated. Subthreshold current of the source
mirror charged them to 1.6 V, and the off pfet switch to vctrl then leaked with
0.8 V across it at 105 C.

Fix
---
The dump switches are now gated with en, and when disabled the source branch
is pulled to vss and the sink branch to vdd, so both vctrl switches are held
with reverse gate drive. The same run gives 1.3 pA with en low.
