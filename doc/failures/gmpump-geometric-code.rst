Gm pump gain code in geometric steps
====================================

What was seen
-------------

The pump's code c steered 1 + c legs of 5 units, so its output rose in equal steps: 2.00 from code 0 to 1, 1.14 from code 6 to 7 (DC, tt_1v80_27C).
The loop-gain trim needs steps of at most 1.25 over a span of at least 4.5:1, which leaves only 5.8 % between seven steps of 1.25 (4.77:1) and the span, so every step must lie within about 0.5 % of 1.24.

Cause
-----

A base and binary-weighted legs add the code linearly; no weighting of three legs gives a geometric sequence.
With integer units the ratio of adjacent codes is quantised by one unit in the smaller code: with 5 units a leg and an 8-unit diode, code 0 had 5 units, and a unit was 20 % of it.
A search over integer sequences found margin on both limits only from about 30 units at code 0.

Fix
---

A base leg of 30 units and seven thermometer elements of 7, 9, 11, 14, 17, 21 and 27 units, so that the codes carry 30, 37, 46, 57, 71, 88, 109 and 136 units (steps 1.233 to 1.248, span 4.53).
Kit gates decode gain0 to gain2 into the thermometer lines t1 to t7; the first three elements keep the pump's transistor selection gates on t1 to t3, the other four use kit nand2 and inv cells.
Every unit is one W0.5/L0.5 finger in the source mirror, its cascode, the sink cascode and the sink mirror; switches are about W0.2 (pfet) and W0.042 (nfet) a unit.
The diodes, the fold and the pfet diode grow from 8 to 23 units, so that code 4 (71 units) keeps the old mirror ratio of code 4 (25 units on 8); the cascode bias diodes grow from 2 to 6 units to keep the cascodes' current density.
Ports, input pair, degeneration and dump follower are unchanged.

Runs
----

DC points with pulse held high, bias block driving ibias, short decks on the bias and pump (build/dev/gmlock/dc, dc_new_*.txt and try_*.log, schematic):

============ ========= ====== ======== ===================== ===============
corner       code 0    code 4 code 7   step max (1.25 limit) span (4.5 limit)
============ ========= ====== ======== ===================== ===============
tt_1v80_27C  25.8 uS   60.9   116.7    1.2477                4.533
ss_1v71_105C 22.0 uS   52.0   99.6     1.2483                4.523
ff_1v89_m40C 30.4 uS   72.3   138.2    1.2469                4.548
============ ========= ====== ======== ===================== ===============

The old pump gave 11.8, 59.2 and 94.7 uS at codes 0, 4 and 7 (tt, vctrl 0.85 V, hold common mode 0.3 V), so code 4 moves by 1.03.
Step and span are read by gm_code_charges at a common mode of half the supply; the gm columns at 0.3 V and vctrl 0.85 V.
The zero of the output current lies within 2.9 mV of zero held difference at every code and at vctrl 0.5, 0.85 and 1.2 V at the three corners (old pump +1.0 mV at tt, code 4).

Hazards
-------

Step margin is 0.2 % at ss_1v71_105C; a switch or cascode that is not scaled with its leg breaks the proportion and the limit.
The mirror gates now carry 159 units (diode and outputs) against 48, so the mirror is slower; the charge a pulse against the old pump was measured only if the detector bench below ran.
Under mismatch the pump's DC zero spreads far beyond 10 mV: seeds 2, 3 and 4 at tt gave -21.0, -22.5 and +10.9 mV on the old pump, and three of six seeds had no zero within +-60 mV.
With 80 kOhm of degeneration and 10 uA a side, a mirror error of 1 % moves the zero by about 9 mV.

Detector bench
--------------

In the detector bench at tt_1v80_27C, ratio 12 (build/dev/gmlock/cand_tt, schematic pump with the extracted ring, code from the table), the candidate misses.
The probe read -24.9, -22.1 and -18.6 fC a period at lags of -63.7, -56.7 and -10.0 ps and put the lock lag near +167 ps; the present pump's development run locked near -20 ps at 0.084 fC/ps.
Two samples placed at the same lag of +17 ps, one after the other, read -12.5 and +2.7 fC, so each sample carries much of the one before it.
The static search had not bracketed a zero after three sweeps when the run was stopped at the time limit, so neither static error nor charge gain was printed.
The likely cause, not isolated by a run, is the slower mirror: 159 units on each mirror gate against 48, so the mirrors recover from the tracking waveform more slowly and unequally on the sink (d1) and folded source (d3) sides.

Under mismatch (tt, DC, seeds 1, 2, 3, 5 and 6) the worst step reads 1.253 to 1.262 and the span 4.44 to 4.64, so the 0.2 % margin does not hold with device mismatch; the DC zero read -15.96 and -8.60 mV at code 4 for seeds 2 and 3, and seed 1 had none within +-60 mV.

Not run
-------

The candidate was not run in the loop, model, leak or standby benches, nor at the crossings; the gain table was not refilled for the new code law.
