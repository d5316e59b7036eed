Slow start after the enable edge
================================

What was seen
-------------
With the starve gates of all four stages switched off while the ring was
disabled, the tt_1v80_27C transient showed vbn pulled from 0.92 V to 0.15 V and
vbp from 0.90 V to 1.69 V when the enable rose, and the ring reached its final
period only 12 ns after the edge.

With only stage 0 switched, the first edge came within 2 ns, but vbp still rose
by about 0.1 V and recovered with a time constant near 20 ns. At band code 7
and vctrl = 0.5 V the frequency measured 8 ns to 20 ns after the edge was
258 MHz against 285.5 MHz once settled, so the ring bench read the band edges
up to 10 % low.

Cause
-----
The starve gates carry about 4 pF. Connecting discharged gates to the bias
lines shares their charge with the bias outputs. vbp is driven by the replica
half-stage at about 80 uA, which recovers slowly into the gate capacitance of
the pull-up starve devices.

Fix
---
Only stage 0 has its starve gates switched. Stages 1 to 3 stay biased and rest
in the static state that follows from the held outputs, so no device fights
while the ring is disabled. Two MIM capacitors driven by the enable and its
complement (about 34 fF onto vbn and 300 fF onto vbp) return the charge that
the stage 0 gates take or give at the edge. The frequency 8 ns after the edge
is now within 1 % of its settled value at all three corners, and the ring
bench skips 15 ns plus 1 ns per code before it measures.
