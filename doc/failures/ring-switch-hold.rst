Off band switch nodes swung below ground
========================================

What was seen
-------------

At tt_1v80_27C, band code 0, vctrl 0.85 V, the node between each bank capacitor and its off
switch swung from -0.48 V to +1.18 V (taps ph0 to ph135) and from -0.01 V to +1.78 V (ph180 to
ph315), forward-biasing the switch drain junction each cycle.

Cause
-----

With the switch off the node had no DC path except the junction and the off channel, so it
followed the ring node through the MIM capacitor around a level set only by leakage.

Fix
---

A weak pfet (L 1, W 0.42) from each switch node to its own ring node, gate on the band bit.
With the bit off it conducts on the high half of the cycle and keeps the node on the ring node's
level; with the bit on its gate is at vdd and it is off. Tying the node to vdd instead would put
the off capacitor between the ring node and an AC ground and undo the band.

A hold at L 0.15 also held the nodes (+0.09 V to +1.875 V) but at ss_1v71_105C, code 0,
vctrl 0.65 V the ring fell into its common-mode state (ph0 and ph180 both at 0.24 V); the
L 1 hold oscillates there.

Run
---

Same corner, code and vctrl, 30 to 60 ns after enable, with the L 1 hold: every off switch
node stays at or above +0.107 V. Code 0 runs at 897 MHz against 940 MHz before.
