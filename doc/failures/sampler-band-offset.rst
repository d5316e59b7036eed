Detector zero moved with the ring frequency
===========================================

What was seen
-------------
The detector characteristic at tt_1v80_27C had its zero at +19 ps with the tap
at 600 MHz and at -30 ps at 400 MHz, and at ss_1v71_105C at +74 ps and +8 ps.
The 49 to 66 ps between bands used most of the static phase budget before any
mismatch.

Cause
-----
The slope buffer is a steered current into load resistors and the hold
capacitors, an RC of about 480 ps with the 2.6 kOhm loads. In a 833 ps half
period at 600 MHz it did not settle, so each edge started from a level that
depends on the ring frequency, and the zero crossing came earlier at 600 MHz.
The slope at the crossing stays the tail current over the capacitance at both
frequencies, so only the delay moved.

Fix
---
The loads were cut to 1.8 kOhm, which brings the time constant near 330 ps,
and two inverters were added after each tap receiver so that the tap path has
as many gates as the hold edge path and the corners move both paths alike. The
zero is now +8 ps and -15 ps at typical. Going further down in load resistance
shortens the linear range, because the characteristic is the exponential of
the RC.
