Detector supply current over its share
======================================

What was seen
-------------
At tt_1v80_27C with the tap at 600 MHz the detector testbench drew 441 uA in the
sampler, 39 uA in the pulser and 62 uA in the transconductor, 0.98 mW against
the 0.7 mW share of the power budget.

Cause
-----
The slope is the tail current over the slope node capacitance, and that node
carries the 100 fF hold capacitor, the switch and the transconductor input, about
165 fF in all. A 2.3 mV/ps differential slope needs about 380 uA of tail current,
which flows all the time.

Fix
---
None yet. The tail could be switched off during the hold half of the reference
period, which saves about 170 uA, if the switch is timed after the sampling
edge and its drop does not starve the tail.
