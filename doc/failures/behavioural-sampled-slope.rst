Sampled slope below the slope buffer's
======================================

What was seen
-------------

With the slope buffer set to 2.3 mV/ps and a 1 kOhm switch on each 100 fF
hold capacitor, the detector bench (``behavioural/detector.sp``, the ring beating 0.5 MHz against the reference) measured a held
slope of 2.14 mV/ps at the lock point and a linear range (5 %) of -144 ps to
+156 ps. With a 100 Ohm switch the same bench gave 2.29 mV/ps and -184 ps to
+216 ps.

Cause
-----

The ramp starts about 200 ps before the sampling instant, only two switch
time constants earlier, so the hold capacitor has not reached its steady
tracking lag and follows the ramp at about 93 % of its slope.

Fix
---

None in the models, which keep 2.3 mV/ps in the buffer and carry the lower
figure into the loop numbers. The transistor sampler's switch time constant
must stay well below the time from the start of the ramp to the sample, or
the slope buffer must be set to the held slope that the loop budget names.
