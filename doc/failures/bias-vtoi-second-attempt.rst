Flat Kvco/f and the band rows cannot both be met with this ring
===============================================================

Goal
----

Design review, item D2: Kvco/f within 1.3:1 over the lock region (vctrl 0.68 to 1.02 V) at
tt_1v80_27C, ss_1v71_105C and ff_1v89_m40C, near 0.42 /V at 0.85 V, in the codes that reach
400 and 600 MHz near mid-window, with the ring bench's band rows still met (f_low at most
340 MHz, f_high at least 700 MHz, overlap at least 10 %, every band at least 1.3:1).

Result: not met. The bias schematic is unchanged.

The ring's frequency against its bias current
---------------------------------------------

The vbn diode and the replica half-stage of the bias were fed from an ideal current source
(40 to 420 uA) and the ring was run at every code on the bench set-up of benches/ring.sp.
The frequency saturates: at tt, code 3, f is 211, 466, 601 and 677 MHz at 40, 100, 200 and
420 uA (d ln f / d ln I about 1.0 at 60 uA, 0.5 at 110 uA, 0.2 at 250 uA). At ss_1v71_105C
code 0 tops out near 736 MHz at 420 uA, so 600 MHz sits where d ln f / d ln I is about 0.3.

Inverting these tables gives the current that a flat Kvco/f of 0.42 /V needs at
0.5 / 0.68 / 0.85 / 1.02 / 1.2 V:

| corner, code, target | current (uA) |
|---|---|
| tt, code 1, 600 MHz | 79 / 89 / 101 / 117 / 142 |
| tt, code 5, 400 MHz | 88 / 100 / 114 / 135 / 169 |
| ss, code 0, 600 MHz | 75 / 91 / 112 / 147 / 229 |
| ff, code 3, 600 MHz | 101 / 111 / 123 / 137 / 156 |

The slow corner needs the current to grow 3:1 over the window (and 250 uA at 1.2 V for
f_high of 700 MHz in code 0), the fast corner 1.5:1. One bias must give both, so its gain
against its constant share has to rise about 2.5 times from ff_1v89_m40C to ss_1v71_105C.

What was tried
--------------

Every V-to-I stage keeps vctrl on a gate only: a resistor from vctrl would draw microamperes
from the filter node, against 50 pA for all leakage (Spur, static phase and noise budgets).

A constant-gm share (mirror units of the present reference) plus the drain current of a
gate-input nfet whose source returns to vss through a resistor and an enable switch,
mirrored 1:2 into the vbn diode. Its shape runs from square law (no resistor) to linear
(large resistor), so the resistor sets how convex the current is. Forty variants
(nfet_01v8 and nfet_01v8_lvt, W 1 to 4, 6 to 12 units, 1 Ohm to 8 kOhm, and a stacked
nfet pair that turns on near 1 V to lift the top of the window) were DC-swept at the three
corners and scored against the tables above.

- Flat in every corner: 8 units, nfet_01v8_lvt W 1 L 1, 8 kOhm. Predicted within-corner
  ratio 1.17 (tt), 1.12 (ss), 1.17 (ff), but k(0.85) 0.25 at ss and 0.67 at ff, ss f_high
  614 MHz, ss span 1.16, tt span 1.28.
- Enough current at the slow corner's top: 8 units, lvt W 2.5, no resistor. ss f_high
  705 MHz, span 1.32, but within-corner ratio 2.7 (tt), 2.3 (ss), 3.8 (ff).
- A stacked pair that turns on near 1 V added 19 uA at 1.2 V at ss (121 to 140 uA, f_high
  638 MHz) and already raised the ss ratio to 1.39.

Figures of the flat variant (transient, scratch netlist with an ideal 8 kOhm)
-----------------------------------------------------------------------------

Kvco/f (/V) by central difference over +-0.02 V, benches/ring.sp set-up:

| corner | code (f at 0.85 V) | 0.68 V | 0.85 V | 1.02 V | ratio |
|---|---|---|---|---|---|
| tt_1v80_27C | 1 (595 MHz) | 0.410 | 0.427 | 0.363 | 1.18 |
| tt_1v80_27C | 4 (405 MHz) | 0.424 | 0.454 | 0.380 | 1.19 |
| ss_1v71_105C | 0 | no oscillation | | | |
| ss_1v71_105C | 2 (421 MHz) | 0.243 | 0.257 | 0.230 | 1.12 |
| ff_1v89_m40C | 2 (598 MHz) | 0.616 | 0.668 | 0.578 | 1.16 |
| ff_1v89_m40C | 6 (403 MHz) | 0.644 | 0.703 | 0.608 | 1.16 |

benches/ring.sp with this bias: tt f_low 274, f_high 766, overlap 44 %, span_min 1.27
(fails 1.3); ss_1v71_105C no oscillation in code 0 at 0.5 to 1.05 V and code 1 at 0.85 and
1.05 V (the bench reports it as failed), code 0 reaches only 614 MHz at 1.2 V (fails 700);
ff_1v89_m40C f_low 311, f_high 925, overlap 68 %, span_min 1.43 (met).
Ring and bias 1.90 mA (3.4 mW) at tt, code 1, 0.85 V.

The present bias, same measurement at tt: code 3 (622 MHz) 1.709 / 0.390 / 0.160 /V, code 7
1.762 / 0.404 / 0.160 /V, a ratio of about 11.

Also seen
---------

At ss_1v71_105C, code 0, the ring does not oscillate with 80 or 100 uA into the vbn diode
(ideal source): no rising zero crossing of ph0 - ph180 between 150 and 168 ns. It runs
at 60 uA (465 MHz) and 125 uA (620 MHz). With the flat variant every point of code 0 from
0.66 to 1.04 V falls in that gap.

State
-----

Flat Kvco/f over the lock region needs either a ring whose frequency follows its current
near 600 MHz at the slow corner (starves in saturation, a faster unstarved ring), or a bias
whose gain tracks the ring's corner (for example a gain trim set with the band code, which
would need a port). The bias stays as it was.
