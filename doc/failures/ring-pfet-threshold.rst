Ring stuck with standard-threshold pull-ups
===========================================

What was seen
-------------
The first ring at tt_1v80_27C used pfet_01v8 at L = 0.3 um for its inverters
and starve devices, with one starved rail shared by both halves of a stage.
After the enable edge the ring settled into a static state within 5 ns: stage 1
held ph45 at 0.19 V and ph225 at 0 V while its shared pull-up rail sat at
0.87 V.

Cause
-----
In the kit models pfet_01v8 has a threshold near 0.9 V at L = 0.3 um and above
(0.5 V only at L = 0.15 um). With the source on a starved rail below the well
potential, body effect adds to it, so the pull-up pfet of the rising half could
not conduct. The latch pfet of the other half kept drawing the starved current
from the shared rail, which held the rail down.

Fix
---
The ring pfets (inverters, latch and starve devices) are pfet_01v8_lvt, the
inverters at L = 0.35 um, the shortest length of that device. Each half of a
stage has its own starved rails, so a fight in one half cannot starve the other.
