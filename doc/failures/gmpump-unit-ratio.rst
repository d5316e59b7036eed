Gm pump legs that do not ratio at the corners
=============================================

What was seen
-------------

The second attempt's zero (``build/dev/gm2/xschem/gmpump.sch``) read +10.25 to +11.07 mV at codes 0 and 1
at ff_1v89_m40C, +3.0 to +5.0 mV at codes 4 to 7, -9.1 mV at codes 0 and 1 at ss_1v71_105C and at most
+2.5 mV at tt_1v80_27C (build/dev/gm2/codes_ff, codes_ss, codes_tt).
Its legs are one device of two fingers (W1, L1), its diodes one device of twelve (W6 or W12, L1).

Cause
-----

The kit's corner threshold shift scales with each device's total width and length: the continuous
models add sw_vth0 (0 at tt, +15 mV at ss, -15 mV at ff for the standard nfet) times
(0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.056/(W L) + 0.999), W and L in um, W the device's whole
width whatever its fingers.
At ff this gives -20.2 mV for a W1/L1 leg against -16.1 mV for the W6/L1 diode, 4 mV that no count of
fingers cancels and that changes sign with the corner; the wider groups of codes 4 to 7 sit closer to the
diode, so their zero moves less.
At ff_1v89_m40C, Vgs 0.6 V, Vds 0.4 V, seven W0.42/L0.5 devices in parallel (mult 7) carry 7.000 times
one device, but one W2.94/L0.5 device of seven fingers only 3.51 times (build/dev/gm3/scratch/mult.sp).

Fix
---

Every mirror device, diode, cascode and leg of ``build/dev/gm3/xschem/gmpump.sch`` is the same single
W0.42/L0.5 device, repeated with mult, so each ratio is a count of identical devices at every corner.

Runs
----

``python3 benches/detector.py --codes`` on the candidate (build/dev/gm3/codes_tt, codes_ss, codes_ff,
schematic): the zero reads the same at every code, -0.50, -0.94 and -0.39 mV at worst over vctrl 0.5,
0.85 and 1.2 V at tt, ss and ff, and the code's steps are the counts' to four places (1.2479, span
4.5758) at all three corners.

The output transconductance at code 4 reads 57.1 uS against 56.6 uS for the second attempt (DC, tt,
vctrl 0.85 V, held common mode 0.3 V, plus and minus 15 mV, build/dev/gm3/op).

Hazards
-------

A leg or diode drawn as one wide device, or a unit of another width or length, brings the shift back.
The mirror gates now carry 245 units (d1, d3) and 188 units (d2): summed gate capacitance 241, 185 and
240 fF against 77, 66 and 158 fF, but the diodes run in moderate inversion with about twice the gm
(397 and 287 uS against 208 and 147 uS), so the gate poles sit near 250, 330 and 180 MHz with the wire
estimates against 415, 490 and 145 MHz (DC, tt, code 4, build/dev/gm3/op).
Under mismatch the candidate is much worse than the second attempt (tt_1v80_27C, five samples,
build/dev/gm3/codes_mc_tt): the zero at code 4 reads +6.9, -1.2, -2.6, -11.0 and +37 mV and the worst
over codes runs from -25.1 to +42.5 mV (sigma 28.6 mV), the worst step 1.255 to 1.281 and the span 4.49
to 4.80, and the lock window's centre misses by up to -46.5 mV.
Two things multiply: the units run at 0.21 uA in moderate inversion, where gm/I is about twice the
second attempt's, and the kit scales the threshold mismatch of each device by the same width and length
factor as the corner shift, 2.19 for a W0.42/L0.5 device against 1.35 for the old W1/L1 legs and 1.07
for the old W6/L1 diodes, on top of the area.
A wider or longer unit cuts both, but each doubling of the unit's area doubles the mirror gates' load.
