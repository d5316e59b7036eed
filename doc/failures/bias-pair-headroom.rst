Control pair tails cannot stay in saturation over the window
============================================================

What was seen
-------------

The control pair (nfet_01v8_lvt, W 10, L 0.5, two tails of nine units and res_high_po between
the sources) has its tails at 0.15 V (sa) and 0.16 V (sb) at vctrl 0.85 V, tt_1v80_27C, and at
0.03 V at vctrl 0.5 V. The constant-gm mirror gives 58 uA and the pair 170 uA of the vbn
current at 0.85 V, a constant-gm share of 26 %.

Cause
-----

The input device needs its VGS plus the tail's saturation voltage between vctrl and its rail.
nfet_01v8_lvt (W 20, L 1, 10 uA, source at 0.2 V) needs 0.54 V at tt and 0.60 V at
ss_1v71_m40C; pfet_01v8_lvt (W 20, L 1, body on source) needs 0.40 to 0.50 V even at 2 uA.
An nfet pair at vctrl 0.5 V or a pfet pair at 1.2 V with vdd 1.71 V is left with under 0.1 V,
before any degeneration drop. A single pair of either type therefore cannot hold its tail in
saturation over 0.5 to 1.2 V.

A pfet pair tried in place (tails from the constant-gm mirror, drain into the vbn diode) kept
its tails above 0.18 V up to vctrl 1.0 V at tt, but the ring current follows the vbn current
only weakly, because the starve devices sit in triode for most of the cycle: at tt, code 0,
raising the diode current from 40 to 50 uA raised the ring current by 8.5 % and the frequency
by 10 %. With 60 % from the constant-gm mirror, Kvco/f on the two halves of the lock region was
0.51 and 0.25 /V at tt (code 3), and at ss_1v71_105C code 0 spanned only 1.16:1 with its top at
678 MHz, below the band rows.

State
-----

The first bias is kept because it meets the band rows. Flat Kvco/f needs a ring whose
frequency follows its bias current (starves in saturation, a faster unstarved ring) and a
voltage-to-current stage that keeps its input headroom over the window, for example
complementary pairs.
