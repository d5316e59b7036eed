Pump current still settling during the pulse
============================================

What was seen
-------------
In the detector testbench at tt_1v80_27C and 600 MHz, the pump current rose from
2.1 uA to 4.3 uA across the 2 ns pulse for a fixed held value, and a step test
of the transconductor alone settled well within 0.3 ns only when its inputs did
not first follow the tracking waveform.

Cause
-----
The nfet diode loads and their output mirrors were W = 8 um, L = 1 um, about
140 fF on each diode node at 10 uA. During tracking the inputs swing by half a
volt, and the diode nodes then recovered with a time constant near 1 ns.

Fix
---
The loads and mirrors are W = 2 um, L = 0.5 um lvt and the folding pfet pair
W = 0.84 um, L = 0.3 um, which cuts the node capacitance several times and keeps
the diode voltage low enough for the input pair. The pump current now reaches
90 % of its final value about 0.7 ns into the 2 ns pulse. The remaining loss is
part of the measured charge gain, and the degeneration resistor was set with it.
