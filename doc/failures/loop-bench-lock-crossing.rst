Loop bench looked for the wrong lock crossing
=============================================

What was seen
-------------

At tt_1v80_27C, ratio 12, the pump charge a period fell from +7.9 fC to +3.4 fC as the ring moved from
40 ps ahead of the reference to 40 ps behind it at the falling crossing of ph0 - ph180, a charge gain of
-0.056 fC/ps.

Cause
-----

The bench assumed that the loop locks on the falling crossing. In the transistor sampler the chain from
the tap receivers to the slope buffer has an odd number of inversions, so the stable point is the rising
crossing, where the same measurement gives a positive gain.

Fix
---

The bench measures the charge at two phases around a crossing, keeps the crossing whose gain is positive,
and reports it as ``lock_on_rising``. It fails when neither crossing gives a positive gain.
