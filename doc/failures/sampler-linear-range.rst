Detector linear range short of 100 ps
=====================================

What was seen
-------------
The detector characteristic (charge per reference period against the delay
from the reference edge to the tap crossing) keeps its local gain within half
and twice its gain at the zero over at least +-100 ps about the zero at every
corner and band, with -105 ps as the narrowest side (ff_1v89_m40C, 400 MHz).
Held to 20 % from the straight line through the zero, the range is much
narrower, -75 ps to +225 ps at tt_1v80_27C and 600 MHz, -133 ps to +53 ps at
400 MHz and -72 ps to +55 ps at ff_1v89_m40C and 400 MHz.

Cause
-----
The sampled waveform is the exponential of the slope buffer RC, about 0.33 ns
at typical and a quarter less at the fast corner. When the tap is early the
sample falls on the flattening part of the edge, and when it is late, on the
steep early part, which bends the two sides opposite ways. Above about 150 mV of
held differential the transconductor compresses as well, because its output
quiescent current is only 10 uA.

Fix
---
None yet. A longer time constant widens the range but moves the zero between
the 400 MHz and 600 MHz bands, and a wider transconductor range needs more
output current, which raises the pump offset charge. A current ramp between
two clamps in place of the load resistors would give a linear edge.
