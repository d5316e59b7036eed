Settling run that never stopped early
=====================================

What was seen
-------------

A development run of ``signoff sim signoff/pll.toml loop`` at tt_1v80_27C ratio 12 on commit 12b7df5
ran its settling run to the full 3 us, although the lag had settled within 1 ps at 959 ns and the
last window's spread was 0.045 ps. The run's own checks printed drifts of -2, -1, -2 and -1 ps from
1.77 us on, and exactly zero at 2.77 us, against the 0.25 ps that ends the run. The settling run took
450 s of the bench's 741 s of CPU. CI runs 4 and 5 list 3.00 us at four of their six cases.

Cause
-----

ngspice keeps the result of a ``meas ... when`` to seven significant digits, so a crossing time near
2 us is known only to 1 ps. Each lag was the difference of two such times, so a drift under 0.25 ps
could read as zero only by chance.

Fix
---

Each lag is now one ``trig ... targ`` measurement from the reference edge to the ring crossing, whose
interval of about a nanosecond keeps seven digits. The control lines' test on ideal taps (a lag that
decays with 200 ns ends the run at the 2 us check; a ring 5 ppm off runs to the end) still passes.
