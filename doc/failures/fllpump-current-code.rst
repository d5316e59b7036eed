FLL pump current code
=====================

What was seen
-------------

The fixed pump (about 95 uA at tt_1v80_27C, 85 uA at ss_1v71_105C, 109 uA at ff_1v89_m40C) gave the FLL a
damping of 0.84 to 2.60 over the lock points of the model bench's parameters (the logic's parameter files
of gain table run 3, model): 2.60 in band 7 at ff_1v89_m40C ratio 8, where the
divided edge parks on the edge of the dead zone (the note on the FLL that parks there).

The first candidate with a 2-bit code had 30, 42, 60 and 84 uA at typical (steps of 1.4). With the code
chosen for the worst damping over every corner at which a band locks, the searched bands at tt_1v80_27C
ratio 12 (band 3) and ss_1v71_105C ratio 12 (band 0) got 0.60 and 0.68, below the range, because the same
band at ff_1v89_m40C needs a third of the current. Code 0 at ff_1v89_m40C (35 uA) left band 7 at ratio 8
at 1.46.

Cause
-----

The present ring's Kvco at one band's lock point spreads by up to 6.7:1 over corners (band 3 at ratio 12:
337 MHz/V at tt_1v80_27C, 2251 MHz/V at ff_1v89_m40C), since its bands are steep at the foot and flat at
the top. A damping range of 0.7 to 1.5 holds a spread of 4.6:1 in Kvco times current, so no code for that
band and ratio can serve both corners, however the currents are chosen. Three band and ratio cells are of
this kind: band 0 and band 3 at ratio 12, band 4 at ratio 8. Band 2 at ratio 12 (3.3:1) needs a step finer
than 1.37 between codes.

Fix
---

The pump's base leg drops to eight unit fingers, so the codes give 24, 36, 54 and 78 uA at typical
(steps of 1.5, 1.5 and 1.44; a Kvco/N span of 13:1 at 0.7 to 1.5). Each code adds a mirror leg on both
sides through its own switch, away from vctrl, so vctrl still sees one up and one down switch. The table
(``python3 -m pll.model.table``) puts first the corners where the search itself picks a band, then the
band's other corners (the design's ``fll_code_table``). A short deck on the candidate
(``build/dev/fll/pump``, schematic) gives, as mean of up and down at vctrl 0.85 V:

============== ====== ====== ====== ======
corner         code 0 code 1 code 2 code 3
============== ====== ====== ====== ======
tt_1v80_27C    24.1   36.0   53.9   77.6
ss_1v71_105C   21.5   32.2   48.1   69.3
ff_1v89_m40C   27.9   41.8   62.6   90.2
============== ====== ====== ====== ======

in uA. Over vctrl 0.5 to 1.2 V the source changes by at most 1.4 % and the sink by 3.0 to 6.2 % (the most
at ff_1v89_m40C, code 0), so up and down differ by up to 4 % at the window's ends. At code 3 the source mirrors keep 0.24 V over their saturation voltage at ss_1v71_105C and vctrl
1.2 V (0.400 V against 0.161 V), the sinks 0.30 V at vctrl 0.5 V (0.403 V against 0.100 V). Disabled, the
pump leaks 2.1 pA at most at tt_1v80_27C, 2.9 pA at ss_1v71_105C, 2.4 pA at ff_1v89_m40C and 4.6 pA at the
fast process with 1.71 V and 105 C (vctrl 1.2 V), the same at every code, since the off state is the old
pump's. The nudge is unchanged (157, 110 and 220 nA). The leak bench on a private copy whose pump
instance drives the code (``build/dev/fll/leak``, schematic, vctrl 0.76 V) gives the pump +1.3, -1.6 and
+1.5 pA at the three corners and -1.6 pA at the fast-hot crossing, and the row's total -23.8 to +4.1 pA.

With these currents the table puts the damping of every searched band within 0.76 to 1.31, and 21 of the
27 lock points within 0.7 to 1.5; the six outside lie in the three cells above, at corners that do not
search that band (1.52 to 2.27).

Not run
-------

The committed leak bench, the detector and model benches, the core and every bench that instances the
pump by position or by port name, which need the two new ports driven; the pump's enable transient (the
sequencer gates fll_en every few periods); a change of code while enabled; mismatch of the legs.
