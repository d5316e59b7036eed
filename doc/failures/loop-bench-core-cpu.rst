Closed-loop run of the whole core too slow for CI
=================================================

What was seen
-------------

With the lock detector, the gain-coded gm pump and the held band switches in place, the whole
transistor core ran at about 0.7 s of CPU a nanosecond. The loop bench at tt_1v80_27C, ratio 12, took
1440 s of CPU for its 2 us closed-loop run and searches (``signoff sim`` of the loop bench on the working
copy before commit 2136eda), against 808 s for the first core.

Cause
-----

The lock detector (122 devices) and the gm pump's output legs (115 devices) about doubled the core. At
that rate a 2 us run takes over 30 minutes of CPU on a machine three times slower than this one.

Fix
---

The loop bench uses the specification's two-run method: a settling run with a behavioural ring fitted to
the ring and bias at the same corner and the transistor detector, lock detector and filter, and ten
reference periods of the whole transistor core started near lock. The settling run took 348 s of CPU and
the transistor check 188 s at tt_1v80_27C, ratio 12. The gm pump's legs were later drawn as multi-finger
devices, which keeps the netlist shorter.
