Phase step placed against the reference source
==============================================

What was seen
-------------

Runs at tt_1v80_27C gave steps of 131 ps (ratio 12) and 108 ps (ratio 8) instead of 80 ps, and static
offset estimates 40 to 55 ps away from the final errors of the same runs. The charge gains read 0.042 and
0.052 fC/ps, half of what the detector gave on its own bench.

Cause
-----

The bench placed the reference against the PWL source, while the phase error is read at the reference
pin, after the kit buffer's 130 ps. The two charge measurements then sat 80 to 170 ps before the lock
point, where the detector's gain has fallen.

Fix
---

Each tuning run measures the buffer's delay from the source to the pin, and the charge measurements and
the step are placed against the pin, centred on the lock point.
