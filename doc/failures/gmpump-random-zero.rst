Gm pump zero under mismatch
===========================

What was seen
-------------

With the present pump, the DC zero of the output current at code 4 (tt_1v80_27C, vctrl 0.85 V, pulse held
high, bias block driving ibias, hold common mode 0.3 V, schematic, build/dev/gm2/dc/today_tt_*) read
+1.0 mV without mismatch and -21.0, -22.5, +10.9 and +2.0 mV for mismatch seeds 2, 3, 4 and 7; seeds 1, 5
and 6 had no zero within +-60 mV (-6.4, +4.0 and +4.0 uA of output current at zero difference).
This spread is what the static phase error under mismatch and the lock window's centring both miss by.

Cause
-----

Two things multiply: the mirrors' current error and the pump's full-scale input.

With separate tails and one degeneration resistor, a current error of a fraction e in either branch
moves the zero by about e I0 (R + 2/gm) / 2, half the held difference that would switch the whole
tail across: 4.3 mV for each 1 % at 10 uA and 80 kOhm.

The largest errors came from the lvt nfet diodes and their copies (W4/L0.5, 2 um2, near weak
inversion, where gm/I is highest and the kit's lvt threshold mismatch is 5.5 mV um against 3.4 mV um for
the standard nfet). In seed 5 the fold copied 10.89 uA from its diode as 12.28 uA, 12.8 % high, and the
lvt pfet tails (10.9 mV um) differed by 2 %.

Fix
---

Candidate ``build/dev/gm2/xschem/gmpump.sch`` (netlist ``build/dev/gm2/net/gmpump.spice``):

- 20 uA a side and 20 kOhm of degeneration (was 10 uA and 80 kOhm): full scale near 0.47 V, so each 1 %
  of current error moves the zero about 2.3 mV; the input transconductance rises about 3.7 times.
- Standard-vt input pair W16/L0.5, body on source (half the lvt's threshold mismatch); its sources sit
  near 1.39 V at tt, which leaves room for standard-vt loads.
- Standard-vt tails W16/L2 (32 um2) and their diode W8/L2; loads and fold diode of 12 nfet units
  (W0.5/L1 a unit, 6 um2); pfet diode of 12 units (W1/L1 a unit, 12 um2).
- Output legs of 2 units on the 12-unit diodes (was 5 units on 8), so code c still steers 1 + c legs and
  the output transconductance at code 4 reads 56.5 uS against 59.2 uS (DC, tt, vctrl 0.85 V).
- Cascode bias resistor Rcn 120 kOhm (was 80 kOhm), which puts the nfet mirror drains at 0.33 V.
- The mirror gates carry 28 nfet units (14 um2) and 28 pfet units (28 um2) at twice the current.

The dump steering, the switches, the decode, the dump follower and the ports are unchanged; gm R is
still a ratio of res_high_po.

Runs
----

DC zero at code 4 with the candidate (tt_1v80_27C, vctrl 0.85 V, build/dev/gm2/dc/net_tt_*, schematic):
+1.19 mV without mismatch; seeds 1 to 7 read +6.54, -1.02, +3.78, -2.98, +18.61, +0.76 and +8.35 mV,
every seed with a zero (rms 7.9 mV over the seven seeds, against at least 25 mV for the present pump).
An intermediate candidate with the pfet mirror at L0.5 read +24.0 mV for seed 7 (its group-2 source leg
10.9 % low); L1 brought that seed to +8.35 mV.

Seed 5 (+18.6 mV) still adds a sink leg 3.1 % high and a fold 2.2 % low, both in the standard nfet
units at L1: a few millivolts of sigma needs about four times the mirror area again, which slows the
mirror gates (they were already the suspected cause of the geometric code's failure).

Detector bench, ratio 12, candidate pump with the extracted ring and the other blocks' schematics,
gain code from the table (build/dev/gm2/det_tt12, det_ss12, det_ff12):

============= ===== ============ =================== ====================================
corner        code  static error charge gain         repeated lags (two periods each)
============= ===== ============ =================== ====================================
tt_1v80_27C   1     -24.6 ps     0.0626 fC/ps        -5.56/-4.69, -1.90/-1.83 fC
ss_1v71_105C  1     +14.3 ps     0.0810 fC/ps
ff_1v89_m40C  0     -40.0 ps     0.0330 fC/ps        -2.40/-2.09, +3.36/+2.87 fC
============= ===== ============ =================== ====================================

Each static search bracketed its zero in the first sweep.

Under mismatch (tt_1v80_27C, ratio 12, ``--samples 5``, build/dev/gm2/det_mc12) the static error read
-47.5, -29.7, +9.8, -9.0 and -0.7 ps (charge gain 0.056 to 0.093 fC/ps); CI run 7 read -127.9 to +67.0 ps over
twenty samples with the present pump.

``python3 benches/detector.py --codes`` on the candidate (build/dev/gm2/codes_tt, codes_ss, codes_ff,
schematic, the present lock detector):

============= ========= ====== ========== ================ ===============
corner        step max  span   worst zero window offset    window half
============= ========= ====== ========== ================ ===============
tt_1v80_27C   2.000     8.00   +2.46 mV   -0.84 mV off     118.5 mV
ss_1v71_105C  2.000     8.07   -9.10 mV   +7.80 mV off     115.5 mV
ff_1v89_m40C  2.000     7.91   +11.07 mV  -10.27 mV off    127.5 mV
============= ========= ====== ========== ================ ===============

The code still steps linearly (1 + c legs), so step and span fail as before.
The systematic zero misses 10 mV at ff_1v89_m40C: codes 0 and 1 read +10.25 to +11.07 mV over vctrl 0.5 to
1.2 V, codes 4 to 7 +3.0 to +5.0 mV; at ss_1v71_105C codes 0 and 1 read -9.1 mV at 0.5 V. Codes 0 and 1 use
only two-finger legs (base and gain0), the others add the four- and eight-finger groups, so the likely
cause, not isolated by a run, is a finger-count dependence of the leg-to-diode ratio (the diodes have 12
fingers); every leg built of the same two-finger device, repeated, would remove it.

Operating points (DC, code 4, held difference 0, build/dev/gm2/op): at ss_1v71_105C the tails sit at
0.427 V of drain against 0.271 V of saturation, the input pair at 0.532 against 0.155, the load cascodes at
0.395 against 0.152 and the loads at 0.352 against 0.211; at ff_1v89_m40C 0.401/0.212, 0.718/0.120,
0.460/0.094 and 0.307/0.125. Two devices are out of saturation at ss_1v71_105C: the pfet diode and source
legs at 0.19 V against 0.27 V (matched to each other, as in the present pump), and the sink leg cascode at
vctrl 0.5 V, 0.135 V against 0.161 V. The pump draws 106.3 uA at tt (present pump 105.1 uA).

Not run
-------

Ratio 8, and mismatch samples beyond five; the loop, model, spur, leak and standby benches and the crossings;
the gain table was not refilled; the geometric code was not combined with this input stage; no replica
window comparator was built.
