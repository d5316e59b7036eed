Gm pump gain code span
======================

What was seen
-------------

The ring's Kvco at the lock point spreads far more over corners than the gain code can follow.
At 600 MHz it is about 66-95 MHz/V at ss_1v71_105C (band 1), about 360 MHz/V at tt_1v80_27C (band 3) and about 600 MHz/V at ff_1v89_m40C.
The loop gain is the pump's charge gain times Kvco, so the code must span about 8:1.
The pump with output groups of 5, 2, 4 and 8 units (code c gives 5 + 2c units) spans 3.8:1.
With pulse held high at tt, its output current for +-15 mV about the 0.28 V hold level is 1.00 to 3.80 times that of code 0 (11.6 to 44.2 uS).

Cause
-----

The base group of 5 units is always on and the code adds at most 14 units.
Three quarters of the charge at code 7 is set by the code, one quarter by the base.

Fix
---

One leg is now 5 units (5 fingers of W0.5/L0.5 in each mirror and cascode).
The base group is one leg, always on; gain0, gain1 and gain2 select 1, 2 and 4 legs (W2.5 nf5, W5 nf10, W10 nf20), so code c steers 1 + c legs.
The pfet vctrl and dump switches grow with the group current (W1, W1, W2 nf2, W4 nf4), so every source leg node sits at the same level (1.00 V at vctrl 0.5 V, code 7, tt).
The gain2 nfet switches are W0.84 nf2; the others stay at W0.42.
Input pair, degeneration, cascode bias, dump follower, disabled state and ports are unchanged.
The widest device is W10, well inside the binned library.

Runs
----

DC, pulse held high, bias block driving ibias, differential output current for +-15 mV about 0.28 V at vctrl 0.85 V (relative to code 0):

============ ====== ====== ====== ====== ====== ====== ====== ====== =========
corner       code 0 code 1 code 2 code 3 code 4 code 5 code 6 code 7 code 0 gm
============ ====== ====== ====== ====== ====== ====== ====== ====== =========
tt_1v80_27C  1.000  2.000  2.999  3.999  4.998  5.998  6.997  7.997  11.6 uS
ss_1v71_105C 1.000  2.000  3.007  4.007  5.023  6.023  7.029  8.029  9.2 uS
ff_1v89_m40C 1.000  2.000  2.985  3.985  4.956  5.956  6.941  7.941  14.2 uS
============ ====== ====== ====== ====== ====== ====== ====== ====== =========

New code 1 gives 23.3 uS and code 2 34.9 uS against 30.3 uS for the old code 4 at tt; code 7 gives 93.1 uS, 3.1 times the old code 4.
At code 7 the transconductance is 93.0, 93.1 and 92.7 uS at vctrl 0.5, 0.85 and 1.2 V (tt) and 73.5, 73.6 and 72.3 uS (ss_1v71_105C).

Zero-input current at code 7 with pulse held high, as charge per 2 ns pulse, at vctrl 0.5, 0.85 and 1.2 V:
tt -0.05, +0.19 and +0.45 fC (old pump -0.01, +0.11 and +0.23 fC);
ss_1v71_105C +0.08, +0.44 and +1.31 fC;
ff_1v89_m40C -0.36, -0.12 and +0.02 fC.

Pump supply current, DC at tt: 105 uA at any code (old pump 77 uA), since all legs run whether steered to vctrl or to the dump node.
Disabled: 2 nA at tt and 18 nA at ss_1v71_105C from the supply, under 2 pA at vctrl.

With the pulser (20 ns reference period, tt, vctrl 0.85 V, charge averaged over 60-100 ns), the same +-15 mV steps give 0.97, 1.94, 2.71, 3.69, 4.34, 5.32, 6.09 and 7.08 fC a period for codes 0 to 7 (7.3:1, monotonic).
The old pump gives 0.83 to 3.14 fC (3.8:1), 2.06 fC at code 4.
The gain1 and gain2 groups deliver 11 % and 14 % less per leg than the base group in this bench (gain0 1 % less).
Zero-input charge at code 7 is -2.24, -1.50 and -1.92 fC a period at vctrl 0.5, 0.85 and 1.2 V (old pump -1.38, -0.91 and -1.28 fC).
Referred to the input this is 6.4 mV at 0.85 V, against 8.7 mV for the old pump at code 7.

With the hold inputs tracking a 600 MHz sine of 0.25 V amplitude on each side until the sample instant (0.45 ns before the pulse) and then holding +-7.5 mV, codes 0, 3 and 7 give 1.09, 4.26 and 8.24 fC a period per 30 mV (7.6:1).
The old pump gives 0.95, 2.32 and 3.54 fC at codes 0, 4 and 7.
The mirror gates now carry 48 units instead of 27, but the gain still rises with tracking rather than falling (+16 % at code 7, old pump +13 % at code 4).
The zero-input charge in this bench is -10.8 fC a period at code 7, 39 mV referred to the input, against -4.5 fC and 38 mV for the old pump at code 7.

Start-up after enable
---------------------

After en rises, d1 overshoots to 1.3 V while the cascode bias starts, and the pump settles in about 37 ns (old pump about 27 ns).
A pulse in that time is wrong: the pulse 26 ns after enable gives +39 fC at code 7 (old pump +5.4 fC).
Later periods are steady.
A charge window that starts 25 ns after enable includes this pulse, which explains part of the zero-input charge reported in Pump charge from the dump level.
These runs used the pulser without its first-pulse blanking; with the blanking pulser, the second pulse after enable can fall inside the 37 ns start-up, and that case was not run.

