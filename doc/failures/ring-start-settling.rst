Ring frequency still settling after enable
==========================================

What was seen
-------------

In the loop bench's tuning runs at tt_1v80_27C, band 3, vctrl held at 0.781 V, the ring started at
553 MHz and reached 599.5 MHz 50 ns after enable, 600.4 MHz after 75 ns and 600.7 MHz after 100 ns.
A frequency measured 50 to 110 ns after enable read 360 ppm below the one measured 70 to 150 ns after it.

Cause
-----

The ring's start disturbs vbn and vbp, and the bias recovers with a tail of a few tens of nanoseconds.
The ring's known start state fixes its phase but not this recovery.

Fix
---

The loop bench starts the ring 110 ns before the detector and measures the frequency from 130 ns after
enable. The tail itself is left for the ring and bias design, since it adds to the start delay that the
relock figure will take.

Later the band search, the lock search and the lock-region run start the ring enabled throughout, with
ph0 and ph180 set 50 mV either side of mid-supply, so the enable edge never kicks vbp and the frequency
read 20 to 40 ns after the start lies within 60 ppm of the settled one; only the start delay and the
detector's ring edges still come from a run started by the enable edge (failure note on the ring decks).
