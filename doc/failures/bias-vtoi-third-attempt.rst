Band-trimmed bias: flat Kvco/f at the limit of 1.3:1
=====================================================

Goal
----

Design review, item D2: Kvco/f of ring and bias within 1.3:1 over the lock region (vctrl 0.68
to 1.02 V) at tt_1v80_27C, ss_1v71_105C and ff_1v89_m40C, judged within each corner, in the
band codes that reach 400 and 600 MHz near mid-window, with the ring bench's rows still met
(f_low at most 380 MHz, f_high at least 630 MHz, 340 and 700 preferred, overlap at least 10 %,
every band at least 1.3:1 over 0.5 to 1.2 V). The ring is unchanged.

Result: met at tt and ss; at ff the code nearest 600 MHz (code 3) sits at the limit, 1.299 on
the candidate netlist and 1.302 on the netlist of the drawn schematic. The band rows are met at
all three corners. The bias takes the band bits as three new ports.

Port change
-----------

``.subckt bias vdd vss en vctrl vbn vbp ibias band0 band1 band2``. The core netlist
(spice/pll_core.sp), benches/ring.sp and the ring-and-bias deck in pll/noise.py must wire the
ring's band bits to the bias as well.

Circuit
-------

The vbn current is the sum of three parts, each mirrored into the vbn diode through one
always-on leg and one leg per band bit (pfet switch on the bit or on its inverse):

- the constant-gm pedestal, 6.5 units of 10.1 uA at tt, plus 0.27, 0.20 and 0.69 unit while
  band0, band1, band2 are high;
- a square-law branch, nfet_01v8_lvt W 8 L 4 with vctrl on its gate (41 uA at 0.85 V, tt),
  mirrored at 0.71 of its current, plus 0.065 and 0.10 while band1, band2 are low;
- a late-onset branch, nfet_01v8_lvt W 64 L 2 over two diode-connected copies (5, 21 and
  75 uA at 0.85, 1.02 and 1.2 V, tt), mirrored at 0.92, plus 0.50, 0.16 and 0.99 while
  band0, band1, band2 are high. It steepens the top of the window, where the ring's
  frequency saturates with current.

vctrl drives gates only. The mirrors are L 2 (reference pfets W 8 L 2, four times the area of
the former W 4 L 1, 3 % less current); the largest current gain after a diode is 7.7 units of
the reference (pedestal, code 7), 0.88 for the square-law branch and 2.6 for the late-onset
branch. No noise run was made.

The replica's pull-up starve is W 4 instead of W 5. With W 5 (the present bias) the ring does
not start at ss_1v71_105C in code 0 from 80 to 118 uA into the vbn diode, nor in code 1 at
100 uA (ideal current source, ph0 and ph180 settle at 0.25 V): a started ring lowered from 130
to 100 uA keeps running, so it is a start-up failure. The present bias passes the ring bench
because its bench points fall outside that range (about 68 uA at 0.5 V, 120 uA at 0.65 V). With
W 4 the ring starts at every current tried from 50 to 420 uA (ten values) in codes 0 and 1 at
ss_1v71_105C, and at 50, 60, 420 and 600 uA in code 0 at ff_1v89_m40C.

How the sizes were found
------------------------

The ring's frequency against the vbn current was tabulated at the three corners (ideal current
into the same vbn diode and replica, every code, 40 to 420 uA, benches/ring.sp set-up). The
three branch currents were DC-swept per corner, and the leg weights were searched against the
tables for the worst Kvco/f ratio over the code nearest each target at 0.85 V and its neighbour
on the other side of the target when that neighbour reaches the target inside the lock region,
with the band rows and a code step of at most 1.2 at 0.85 V as constraints. The candidate's
own DC current per code then corrected the superposition, and the search was repeated twice.
Prediction and transient agree within about 0.02 /V.

Earlier candidates: pedestal and square-law branch alone were predicted at 1.5 to 1.9; all
three branches without the step constraint gave 1.08 to 1.29 in transient (ring bench met) but
code steps up to 1.35 at ff (design review R9: at most 1.2).

Figures (schematic netlist, transient, benches/ring.sp set-up)
----------------------------------------------------------------

f at vctrl 0.5 / 0.66 / 0.70 / 0.83 / 0.87 / 1.00 / 1.04 / 1.2 V; Kvco/f by central difference
over +-0.02 V at 0.68, 0.85 and 1.02 V (/V). * marks the code nearest the target at 0.85 V.

+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| corner         | code, target     | f (MHz)                                      | 0.68  | 0.85  | 1.02  | ratio |
+================+==================+==============================================+=======+=======+=======+=======+
| tt_1v80_27C    | 1, 600           | 521 569 586 649 670 737 758 831              | 0.744 | 0.780 | 0.693 | 1.13  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| tt_1v80_27C    | 2*, 600          | 444 484 499 552 570 628 646 711              | 0.740 | 0.792 | 0.694 | 1.14  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| tt_1v80_27C    | 5*, 400          | 341 367 377 416 429 477 493 539              | 0.660 | 0.798 | 0.801 | 1.21  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| tt_1v80_27C    | 6, 400           | 307 329 338 372 384 427 441 486              | 0.642 | 0.807 | 0.800 | 1.26  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| ss_1v71_105C   | 0*, 600          | 528 556 565 599 610 649 661 701              | 0.413 | 0.465 | 0.459 | 1.13  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| ss_1v71_105C   | 3*, 400          | 354 372 378 402 411 441 450 477              | 0.412 | 0.523 | 0.516 | 1.27  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| ff_1v89_m40C   | 3*, 600          | 443 500 523 617 649 752 782 889              | 1.158 | 1.262 | 0.969 | 1.30  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| ff_1v89_m40C   | 4, 600           | 392 440 460 540 567 661 689 787              | 1.108 | 1.252 | 1.033 | 1.21  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| ff_1v89_m40C   | 6, 400           | 339 376 391 455 478 559 584 673              | 1.018 | 1.238 | 1.099 | 1.22  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+
| ff_1v89_m40C   | 7*, 400          | 329 363 377 436 458 534 558 642              | 0.968 | 1.211 | 1.096 | 1.25  |
+----------------+------------------+----------------------------------------------+-------+-------+-------+-------+

ff, code 3: 1.302 here (1.2624 / 0.9694); 1.299 on the candidate netlist before the schematic
split the wide devices into fingers and added the leg-node wire loads. Resolution of the ratio
is about 0.5 % (ten-period frequency, 0.04 V difference).

ss code 2 (not reaching 400 MHz inside the lock region): 0.412 / 0.491 / 0.500, 1.21.

Ring bench (benches/ring.sp with the bias's band ports wired), nbad 0 at each corner:

+----------------+-------+--------+---------+----------+----------+
| corner         | f_low | f_high | overlap | span_min | step_max |
+================+=======+========+=========+==========+==========+
| tt_1v80_27C    | 293   | 918    | 71 %    | 1.565    | 1.174    |
+----------------+-------+--------+---------+----------+----------+
| ss_1v71_105C   | 243   | 700    | 48 %    | 1.327    | 1.184    |
+----------------+-------+--------+---------+----------+----------+
| ff_1v89_m40C   | 330   | 1191   | 84 %    | 1.947    | 1.170    |
+----------------+-------+--------+---------+----------+----------+

The present bias: step_max 1.149 / 1.164 / 1.138, span_min 1.80 / 1.43 / 2.37.

Ring and bias supply current at tt, 600 MHz: 1.91 mA (3.4 mW) in code 1 (600 MHz at about
0.73 V), 2.21 mA (4.0 mW) in code 2 (about 0.94 V), interpolated between sweep points.

The kit's binned library (sky130.lib.spice, tt) accepts every device of the bias (operating
point run).

Also seen
---------

Kvco/f at 0.85 V is about 0.47 to 0.52 /V at ss, 0.79 at tt and 1.21 to 1.26 at ff, a spread of
about 2.6:1 across corners against the 0.42 /V of the loop budget (architecture document, Loop
budget). The gm pump's gain code spans 8:1 (one to eight equal legs), and the table already uses
codes 0 to 7 for the detector's own charge-gain spread, so the higher and wider Kvco/f needs the
filter's values changed as well.

State
-----

Not run: the crossings ss_1v71_m40C, ff_1v71_105C and ss_1v89_m40C (the replica change was
checked for start-up at ss_1v71_105C and ff_1v89_m40C only), noise of the new bias, the start
transient with the band bits changing, extraction. The schematic, with the band bits wired through
the core, the ring bench and the noise decks, is kept on the repository's branch ``bias-trim`` and is not
merged. On that branch the model bench (design inputs, every corner and ratio) gave a bandwidth of
9.87 MHz and a phase margin of 40.9 degrees at tt_1v80_27C ratio 12 and 4.71 MHz at ff_1v89_m40C ratio 12
with the present gain table, and its noise runs at ss_1v71_105C failed (the sources deck's ngspice run at
ratio 12; too few undisturbed periods around a kick at ratio 8). Merging it needs new filter values and a
new gain table for the higher Kvco/f, and its noise measured.

The replica change (MPSR W 4) was tried on the present bias on its own; see the failure note on the
ring's start at the slow corner.
