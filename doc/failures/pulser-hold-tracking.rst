Hold edge that scaled with the transistors
==========================================

What was seen
-------------
Reference path delay (ref pin to the instant the sampling switches open,
read as the time at which the slope node held the value that the hold
capacitors keep) against the tap path delay (ph0 - ph180 zero crossing to
the slope node zero crossing, on the edges tracked before each sample), on
the schematic pulser and sampler with the extracted ring, the gm pump, lock
detector and filter as loads, vctrl held at the lock point and each sample
placed within 35 mV of zero held difference (deck
``build/dev/pathmatch/paths.py``, run folders ``runs/nearbase_*``):

================= ===== ========= ========= ==========
corner            ratio reference tap       difference
================= ===== ========= ========= ==========
tt_1v80_27C       8     319.5 ps  330.7 ps  -11.2 ps
tt_1v80_27C       12    319.3 ps  305.9 ps  +13.3 ps
ss_1v71_105C      8     408.2 ps  409.9 ps  -1.7 ps
ss_1v71_105C      12    408.6 ps  365.3 ps  +43.4 ps
ff_1v89_m40C      8     259.8 ps  265.8 ps  -6.0 ps
ff_1v89_m40C      12    257.3 ps  245.7 ps  +11.6 ps
ss, 1.89 V, -40 C 8     368.3 ps  383.1 ps  -14.8 ps
ss, 1.89 V, -40 C 12    367.0 ps  346.8 ps  +20.2 ps
ff, 1.71 V, 105 C 8     289.2 ps  290.6 ps  -1.4 ps
ff, 1.71 V, 105 C 12    285.4 ps  269.0 ps  +16.4 ps
================= ===== ========= ========= ==========

From tt_1v80_27C to ss_1v71_105C the reference path grew by 89 ps and the
tap path by 59 ps (600 MHz). Read far from the held zero (samples 100 to
300 mV off), the reference path comes out 5 to 11 ps longer, because the
switches open at a point that depends on the held level.

Cause
-----
The hold edge's ramp was meant to carry the bias-tracking part of the
delay, but its node (about 10 fF) charged at about 15 mV/ps and reached the
squaring inverter's trip 67 ps after x1, while the squaring inverter (W 2/1
into five gates) took another 90 ps. Fourteen mirror units in place of
eleven moved the delay by only 7 ps at tt_1v80_27C. So the hold edge was
gate delay throughout and grew with the transistors (1.27 times from
tt_1v80_27C to ss_1v71_105C), while a third of the tap path is the slope
node's res_high_po and MIM time constant (1.09 times).

The tap path also moves with the ring frequency: the slope node does not
settle in a 600 MHz half period, so the tap path is 25 ps (tt_1v80_27C) to
45 ps (ss_1v71_105C) shorter at 600 MHz than at 400 MHz, and no hold delay
can follow that (``sampler-band-offset.rst``, ``sampler-clamped-ramp.rst``).

Fix
---
The ramp is now an RC of the slope buffer's own materials: a res_high_po
resistor (W 0.35, L 1.3) from vdd through a wider ramp switch (W 8) onto
the 1.75 um MIM, with the mirror source removed, and the squaring inverter
doubled (W 4/2). The resistor length centres the difference between the two
ratios. Same decks (``runs/near2_*``):

================= ===== ========= ========= ==========
corner            ratio reference tap       difference
================= ===== ========= ========= ==========
tt_1v80_27C       8     316.4 ps  331.8 ps  -15.4 ps
tt_1v80_27C       12    316.7 ps  305.8 ps  +10.9 ps
ss_1v71_105C      8     394.1 ps  410.6 ps  -16.5 ps
ss_1v71_105C      12    392.7 ps  365.3 ps  +27.4 ps
ff_1v89_m40C      8     262.0 ps  266.0 ps  -4.0 ps
ff_1v89_m40C      12    256.7 ps  246.2 ps  +10.4 ps
ss, 1.89 V, -40 C 8     361.6 ps  385.0 ps  -23.4 ps
ss, 1.89 V, -40 C 12    356.5 ps  347.3 ps  +9.1 ps
ff, 1.71 V, 105 C 8     282.4 ps  289.7 ps  -7.3 ps
ff, 1.71 V, 105 C 12    279.0 ps  269.0 ps  +10.1 ps
================= ===== ========= ========= ==========

The reference path now grows by 76 ps from tt_1v80_27C to ss_1v71_105C,
against 59 ps for the tap path. The first candidates of the RC ramp, with
the W 2 switch, were 755 ps (L 6.5) and 510 ps (L 1.8) at tt_1v80_27C: the
switch resistance and the resistor's heads, not its length, set most of the
time constant, and they scale with the transistors (1.26 times to
ss_1v71_105C), so the switch was widened. With L 1 the differences read
-23.4 ps to +12.0 ps at the three corners and -39.6 ps at ss, 1.89 V, -40 C,
ratio 8 (``runs/nearfin_*``), so the resistor was lengthened. The pulse
width falls from 2.13 to 2.09 ns at tt_1v80_27C (2.91 to 2.86 ns at
ss_1v71_105C, 1.53 to 1.48 ns at ff_1v89_m40C) and the pulser draws 1 to
1.5 uW more.

The detector bench without mismatch (``build/dev/pathmatch/bench2_*``) reads
-66.8 and -19.8 ps at tt_1v80_27C, -72.1 and -1.9 ps at ss_1v71_105C and
-62.8 and -40.4 ps at ff_1v89_m40C (ratio 8 and 12), against -62.6, -14.3,
-57.8, +18.1, -62.8 and -35.5 ps with the present pulser
(``base_ttss``, ``base_ff``). Each moved with the path difference, because
the larger part of the static error is not the paths
(``sampler-static-residue.rst``).

Not run
-------
Mismatch samples of the two paths, the static error under mismatch, the
spur bench, the crossings on the detector bench, and the slow and fast
process corners with the other process of the resistor.
