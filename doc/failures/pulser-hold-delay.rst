Hold edge far behind the tap path
=================================

What was seen
-------------
In the detector testbench at tt_1v80_27C and 600 MHz, samp fell 695 ps after the
reference edge in the first pulser and 833 ps in the second, while the tap path
(receiver, slope buffer and hold) reached its zero crossing about 300 ps after
the tap crossing. The detector zero would have been far outside the
static phase budget.

Cause
-----
The hold edge went through seven gates (two of them enable gates) and a
four-unit ramp whose node also shared charge with its mirror drain, and the last
drivers had slow edges into the switch gates.

Fix
---
The ramp cells park their node high through their own enable devices, which
removed both enable gates and the inverter before the ramp, the ramp current was
raised to eleven units, and the switch drivers were enlarged. samp now falls
340 ps after the reference edge at typical, and the tap path got two more
inverters so that both paths hold the same number of gates.
