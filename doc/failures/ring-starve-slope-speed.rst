Saturated starves follow their current only below about 450 MHz at the slow corner
===================================================================================

Goal
----

A ring whose frequency follows the starve current set by the bias with a log-log slope of 0.8 to 1.1
over the 0.5 to 1.2 V window at every corner, reaching about 740 MHz at the top of band 0 at
ss_1v71_105C, with stage devices at about twice the minimum length.

What was seen
-------------

Scratch transistor netlists of four differential stages (no schematic), every starve split into a
fixed-share and a control device and fed from ideal currents into diode replicas of the same size,
so that each starve's saturation current is known; band 0, eight tap receivers as in the ring
bench; runs in build/dev/ringbias/scratch/study (parameter files x18.json, y3.json, x21.json,
p8.json).

Stage of x18: inverter nfet_01v8_lvt W 9.6 L 0.3, pfet_01v8_lvt W 19.2 L 0.35, latch devices W 0.6
and 1.2 on the other half's rails, starves nfet_01v8 36 + 36 um and pfet_01v8_lvt 100 + 100 um at
L 0.5.

+----------------+------------------------------+----------------------------------+
| corner         | starve current a half (uA)   | f (MHz) and slope between points |
+================+==============================+==================================+
| ss_1v71_105C   | 250 / 350 / 490 / 690        | 380 / 497 / 629 / 769;           |
|                |                              | 0.80, 0.70, 0.59                 |
+----------------+------------------------------+----------------------------------+
| tt_1v80_27C    | 490 / 690 / 970              | 659 / 843 / 1041; 0.72, 0.62     |
+----------------+------------------------------+----------------------------------+
| ff_1v89_m40C   | 250 / 350 / 490 / 690        | 372 / 495 / 661 / 875;           |
|                |                              | 0.85, 0.86, 0.82                 |
+----------------+------------------------------+----------------------------------+

At ss_1v71_105C and 690 uA the fixed starves were saturated over 49 % (nfet) and 34 % (pfet) of
the time they carried more than half their peak current (VDS median 0.22 V against 0.22 V of
VDSAT, 0.24 V against 0.29 V); at 350 uA over 64 and 67 %.

The slope is set by the frequency, not by the sizes: inverters 1.5 times wider (y3) gave 0.75
between 468 and 605 MHz; no bank and no wire loads (x21) gave 0.55 between 744 and 898 MHz; band 7
gave 0.79 between 148 and 329 MHz. An nfet inverter at the minimum length, 0.15 um (p8, outside the
length rule), gave 0.87 between 412 and 553 MHz. Against the ring's own supply current the slope
is near 1.0 (x18, ss_1v71_105C, 490 to 690 uA: 1.04), because the ring draws less than the starves'
saturation current once they leave saturation; Kvco/f follows the bias current, not the supply
current.

Cause
-----

Above about 450 MHz at ss_1v71_105C the output edge follows the input ramp: the inverter device
needs most of the input swing to carry the starve current, the rail node falls below VDSAT and the
starve becomes a resistor for the second half of the edge. The delay then holds a part that does not
scale with the current (about 40 ps a stage at ss_1v71_105C with L 0.3 and 0.35 um devices), and
the slope falls as the frequency rises.

With a slope of 0.6 to 0.7 in band 0 at ss_1v71_105C, Kvco/f = slope/(V_f + vctrl) spreads by
about 1.5:1 over the lock region instead of 1.26:1, and a band spans 1.378^0.65, about 1.23:1,
against the 1.3:1 required.

Fix
---

None found within the stage length rule. A slope of 0.8 at 740 MHz at the slow corner needs a
stage about 1.7 times faster than the one above.

Not run
-------

Extraction, the crossings for the slope (the start-up runs included the slow and cold crossing at
one point), noise.
