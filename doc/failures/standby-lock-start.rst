Standby bench not in lock before standby
========================================

What was seen
-------------

Two attempts of the standby bench (``make standby``, tt_1v80_27C, ratio 12) stopped in their own
check before the hold edge: the lags of the samples before standby walked by about 30 to 35 ps a period
(+1.9 to -198.6 ps over eight samples in the first), so the core was not in lock when standby was entered.

Cause
-----

The bench started the whole core at the lock vctrl that the ring-alone and detector benches find. The ring
inside the core runs at another frequency there, and the detector's sampling pulls it by a further
+1.87 MHz: a probe run of the core read a drift of -62.4 ps a period while sampling, against 600.14 MHz
for the core's ring without reference edges. The loop then spent the lead-in pulling vctrl instead of
holding lock.

Fix
---

The bench now measures the core's own ring with a short free run and the sampling shift with a probe run,
and starts the lock run 6.1 mV lower to make up both. The five samples before standby must lie within 50 ps
of the lock lag or the bench fails. The recorded run held lock (+15.5 to -2.6 ps before standby) and
relocked in 980 ns after exit. The mismatch between the ring decks and the core is not mended here; it is
the ring's place in the core that the loop bench's start also misses.
