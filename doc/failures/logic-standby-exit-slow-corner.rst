Standby exit from the falling crossing at the slow corner
=========================================================

What was seen
-------------

In the logic bench case standby_exit_ss_1v71_105C_ratio12 (development run ``build/dev/logic/final``,
model plant) the loop relocked within 560 ns of standby exit from the plant's own restart phase. From a
restart on the falling crossing it did not come within 50 ps in 2 us, and lock was not claimed in the
266 periods that the case waits. The same exit at tt_1v80_27C and at ss_1v71_105C ratio 8 relocks within
2 us from both restart phases.

Cause
-----

Not traced in the logic bench. The plant takes the detector's characteristic from the model bench, and the
model's relock at this corner and ratio fails the same way (no relock, in the pending list), which the
design review's V6 traces to a false stable zero near -100 ps in a characteristic measured a period late.

Not fixed yet
-------------

The characteristic belongs to the model bench. The case stays as a listed miss until the settled
characteristic is in the parameter files.
