Static error beyond the path difference
=======================================

What was seen
-------------
With the present pulser and sampler (schematics, extracted ring), the
detector bench without mismatch read a static error of -62.6 and -14.3 ps
at tt_1v80_27C (ratio 8 and 12), -57.8 and +18.1 ps at ss_1v71_105C and
-62.8 and -35.5 ps at ff_1v89_m40C (``signoff sim`` on a copy of
``signoff/pll.toml``, run folders ``build/dev/pathmatch/base_ttss`` and
``base_ff``). The reference and tap path delays of the same blocks, read
with each sample within 35 mV of zero held difference, differ by -11.2,
+13.3, -1.7, +43.4, -6.0 and +11.6 ps in the same order
(``pulser-hold-tracking.rst``). The rest, -51, -28, -56, -25, -57 and
-47 ps, is a net charge at zero held difference of about 1.8, 2.1, 7.2, 2.4,
2.3 and 1.9 fC a period at the bench's charge gain, against 1 fC for all
injection and leakage in the budget. The same decks read it directly: at
held differences within 35 mV of zero the net charge is +2.2 and +3.1 fC
at tt_1v80_27C, +7.3 and +3.3 fC at ss_1v71_105C, +2.3 and +2.1 fC at
ff_1v89_m40C, and -7.6 fC at ff, 1.71 V, 105 C, ratio 12. With the matched
pulser the bench moves by the change of the path difference and the rest
stays (-51, -31, -56, -29, -59 and -51 ps).

Extrapolated from samples 130 to 380 mV off, the charge in the same deck
crosses zero near a held difference of -96 mV (tt_1v80_27C, ratio 8) and
-146 mV (ff_1v89_m40C, ratio 8). The gm
pump alone, its held inputs from sources at 0.30 V and 0.33 V of common mode
(``build/dev/pathmatch/pump.py``), delivers -0.2 and -0.4 fC at zero held
difference (zero near +6 and +7 mV), but its charge also depends on the
period before: -40 mV held twice gives -2.12 and then -1.01 fC. With a
0.3 V sinusoidal differential swing at 400 MHz on its inputs during the track
phase, as the hold capacitors follow the slope node, its zero moved to
+94 mV.

Cause
-----

Found later (failure note on the lock point outside the lock detector's window): the pump pulse started
0.4 ns after the hold edge, while the gm pump was still settling from the track phase's swing, so the
residue scaled with the gain code like an offset at the pump's input.

Fix
---

The pulse starts about 2 ns after the hold edge, and the dump follower has a 30 uA tail (same note).

Not run
-------
The pump with the sampler's real track waveform, the lock detector's share,
and any of this under mismatch.
