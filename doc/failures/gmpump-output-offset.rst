Pump charge with equal held voltages
====================================

What was seen
-------------
With both hold inputs tied to 0.4 V and the pulser running at tt_1v80_27C, the
pump delivered -1.7 fC per reference period into vctrl at 0.85 V, +0.4 fC at
0.5 V and -3.1 fC at 1.2 V, against a budget of 1 fC for injection and leakage
together.

Cause
-----
The sink mirror's output sat at the vctrl level while its diode sat at 0.61 V,
and at L = 0.5 um the higher drain voltage raised the sink current by a few
percent over the source. The output resistance of both mirrors, about
0.4 MOhm, sets the change across the control window.

Fix
---
The sink output device was narrowed from 2 um to 1.85 um, which balances the
two currents near 0.85 V. With the final pump and 10 uA of bias the same run
gives -0.08 fC at 0.85 V, +2.9 fC at 0.5 V and -1.8 fC at 1.2 V at
tt_1v80_27C, and +0.24, +2.7 and -2.0 fC at ss_1v71_105C. The window ends
still exceed 1 fC, worth up to 30 ps of static phase at 0.5 V. Cascoded mirrors would cut this, at the cost of
the 0.5 V end of the window.
