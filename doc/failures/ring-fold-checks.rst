Folded ring failing DRC and LVS as first drawn
==============================================

What was seen
-------------

The two-row ring of ``build/dev/fold/ring.tcl`` failed its checks three times on the way:

1. DRC on the first draw: 16 KLayout m3.2 and 96 Magic met3.2 errors (metal3 spacing under
   0.3 um), all on node tracks where the feed's via3 pad (0.5 um) stood 0.6 um from the drain
   drop's via2 pad (0.42 um) on a 0.3 um track.
2. DRC after the bank was moved between the PMOS pair and starve: 28 KLayout capm.2b_a and 14
   Magic capm.11 errors, the largest capacitor 1 um from the metal3 pad of the starve's via
   stack (1.2 um to the bottom plate and 1.34 um to the plate are needed).
3. LVS at the same step: vdd and band2 shorted.

Cause
-----

1. Two pads of one net on a narrower track leave a notch between them, which the spacing rule
   measures as a gap.
2. The starve's drain rail was placed 0.8 um past the bank's last capacitor.
3. The reset pull-up's source ran on metal2 from the pull-up to the vdd rail, which now lay
   beyond the bank, and crossed the metal2 strap of the band2 switch and holder gates.

Fix
---

1. Pads on one track closer than 1 um apart are joined by a 0.5 um piece of metal3.
2. The starve's drain rail is 31.4 um past the bank's ground rail instead of 30.6 um.
3. The reset pull-up's source is tied to the well tap under the PMOS pair, on metal2 down and a
   local interconnect contact, so it no longer crosses the bank.

``signoff run`` on the result passes DRC (zero errors in both decks), LVS and the ring_high
bench.
