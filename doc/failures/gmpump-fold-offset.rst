Pump offset from the folding mirror
===================================

What was seen
-------------
A DC sweep of the transconductor at tt_1v80_27C with vctrl at 0.85 V gave
+3.1 uA for +150 mV and -1.7 uA for -150 mV of held differential, an offset of
about +0.7 uA, worth 1.5 fC or 16 ps each period.

Cause
-----
The folding nfet that copies the holdn branch had its drain on an lvt pfet diode
at 1.26 V while its own diode sat at 0.6 V. At L = 0.5 um the extra drain
voltage raised the copied current by several percent, and only the source side
carried that error.

Fix
---
The folding diode and the source mirror are standard-VT pfets, which puts the
fold drain near 0.71 V, close to its diode. The same sweep now gives an offset
of -0.29 uA and a symmetric transfer.
