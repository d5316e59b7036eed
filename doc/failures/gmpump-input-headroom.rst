Transconductor pair in triode
=============================

What was seen
-------------
In the first detector testbench at tt_1v80_27C, 370 mV of held differential gave
only 1.6 uA of pump current, an effective transconductance near 4 uS against
20 uS.

Cause
-----
The NMOS input pair took the hold level of 1.4 V, and its standard-VT pfet
diode loads at L = 1 um needed about 1.1 V of source-gate voltage. The pair's
drains sat 50 mV above its sources, so the input devices were in triode and the
degeneration resistor no longer set the gain.

Fix
---
With the sampler now holding at about 0.4 V, the pair is an lvt pfet pair with
body tied to source and lvt nfet diode loads, which leaves 0.3 V or more across
the input devices. The same bench then gave 20 uS with pfet tails from the
ibias mirror.
