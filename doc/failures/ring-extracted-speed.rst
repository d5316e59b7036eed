Extracted ring too slow at the slow corner
==========================================

What was seen
-------------

The first drawn ring, extracted with capacitance only, ran at 0.69 of the bare schematic at
tt_1v80_27C (band 0 at 1.2 V: 791.5 MHz against 1141.0 MHz). At ss_1v71_105C the top of band 0 read
592.0 MHz against the 630 MHz of the specification, and bands 0 and 1 did not start at 0.5 V. Each ring
node carried about 44 fF of wiring, against the 15 fF of the schematic's estimate: 7 fF from the shields
along its channel track, about 11 fF from the metal4 feed and the bank, the rest from the device wiring.

Cause
-----

At the slow corner and high control voltage the ring is limited by its pair, not by its starves, so
current alone barely moves it, and the symmetric channel (every track the whole row long, shielded)
costs capacitance on every node.

Attempts
--------

1. Starves 1.25 times wider (pull-up 2 x 80 um, pull-down 60 um): band 0 at ss_1v71_105C 621.1 MHz,
   and bands 0 to 2 did not start at 0.65 V (the ring latched in its common-mode state).
2. Wider channel pitch (shield gap 0.4 to 0.85 um) and a narrower metal4 feed: 2 fF less a node.
3. On the extracted netlist, with the devices rescaled in scratch copies (ring and bias at
   ss_1v71_105C, band 0): the pair 1.2 times wider gave 646.1 MHz and still latched near 0.6 V; the pair
   1.2 times wider with the bias replica's pull-up starve at W 4 um gave 654.9 MHz and started at every
   point from 0.5 to 1.2 V in bands 0 to 2.

Fix
---

The third set is taken: starves 1.25 times, pair and cross-coupled pair 1.2 times, the kick capacitors
scaled with the starves (13.4 and 4.5 um), the channel at 2 um pitch, and the replica starve at 4 um
(which also closes the start-up gap of the failure note on the ring that did not start at the slow
corner). The ring bench on the extracted ring then read 239.6 to 654.1 MHz at ss_1v71_105C (overlap
69.1 %), 268.4 to 873.9 MHz at tt_1v80_27C and 285.5 to 1146.5 MHz at ff_1v89_m40C, every point
started (development runs of ``signoff sim signoff/pll.toml ring`` on commit c2c631a).
