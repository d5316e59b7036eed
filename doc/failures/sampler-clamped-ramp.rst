Slope buffer as a clamped current ramp
======================================

What was seen
-------------
The tap path delay (ph0 - ph180 zero crossing to the slope node zero
crossing, on the edges tracked before each sample) moves with the ring
frequency: 331 ps at 400 MHz and 306 ps at 600 MHz at tt_1v80_27C, 410 ps
and 365 ps at ss_1v71_105C, while the reference path does not move
(schematic blocks, extracted ring, detector deck with vctrl held, run folder
``build/dev/pathmatch/runs/base_*``). A candidate slope buffer replaced the
1.8 kOhm loads by a sink of half the tail on each side (nfet, L 1, W 56) and
an lvt nfet diode clamp (W 4), so that each edge would ramp linearly between
the clamp and vss and end settled. At tt_1v80_27C it gave 557 ps at 400 MHz
and 490 ps at 600 MHz, 66 ps apart, against 25 ps with the loads, and the
sampled slope fell from 2.3 to 1.80 mV/ps (``runs/c1_tt_1v80_27C_*``,
schematic).

Cause
-----
The clamp sits near 0.6 V, so the differential ramp spans about 1.2 V. At
the sampled slope of 2.3 mV/ps that takes over 500 ps, and the clamp releases
softly, so a 600 MHz half period (833 ps) still does not leave the node
settled. The sink and clamp add about 40 fF to the slope node.

Fix
---
None; the loads stay. A clamped ramp settles within a 600 MHz half period
only if the clamp is near 0.3 V, which a diode clamp does not give and which
leaves the sinks little headroom at the crossing. The candidate schematic is
kept as ``build/dev/pathmatch/failed/sampler_clamped.sch``.

Not run
-------
The other corners, the detector bench and the linear range on this
candidate.
