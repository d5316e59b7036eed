Supply pushing of a full-swing starved ring on a supply-free bias
==================================================================

Goal
----

The ring's frequency change for 100 mV of supply at fixed vctrl (mid-window), in the band that
reaches 600 MHz, at most 1 % (design review V5).

What was seen
-------------

Bench bias.sp, candidate bias build/dev/ringbias/xschem/bias.sch (schematic) with a scratch stand-in
ring (build/dev/ringbias/standin_netlists/ring.spice, no schematic), vctrl 0.85 V, supply 50 mV
either side of the corner's level, in the band nearest 600 MHz at mid-window:

+------------------------------------+-----------+------------------------+
| run                                | band (MHz)| supply_pushing_pct     |
+====================================+===========+========================+
| bias_standin_tt, tt_1v80_27C       | 582       | 2.12                   |
+------------------------------------+-----------+------------------------+
| bias_standin_ss, ss_1v71_105C      | 487       | 1.06                   |
+------------------------------------+-----------+------------------------+
| bias_standin_ff, ff_1v89_m40C      | 584       | 1.97                   |
+------------------------------------+-----------+------------------------+
| bias_standin_sc, ss, 1.89 V, -40 C | 563       | 2.02                   |
+------------------------------------+-----------+------------------------+
| bias_standin_fh, ff, 1.71 V, 105 C | 565       | 1.28                   |
+------------------------------------+-----------+------------------------+

The frequency falls as the supply rises (tt_1v80_27C: 586.2 MHz at 1.75 V, 574.4 MHz at 1.85 V).

Cause
-----

The bias takes every level from the reference, so the starve currents barely move with the
supply, while the ring's nodes swing from rail to rail: at a fixed current the frequency goes as
the inverse of the swing, about -5.5 % for 100 mV, and only the starves' channel-length modulation
gives part of it back.

Fix
---

None kept. Meeting 1 % needs either a swing that does not follow the supply or a starve current
that rises with it by about 4 to 5 % for 100 mV, which a level from the supply would give and design
review V5 rules out; the choice is left open.

Not run
-------

The same bench on a candidate ring schematic (none exists), and pushing at other vctrl values.
