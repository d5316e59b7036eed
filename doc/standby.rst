Standby exit
============

In standby the ring and the sampling detector stop while the bias stays on, and the band and gain codes are
kept. The hold switch isolates C1 and C2 together (``c1_hold``), so the filter keeps its charge while
``vctrl`` is tied to mid-supply. On exit the ring restarts from its stopped state, and the sampling loop
alone pulls it back to its lock point. The helper's nudge current is added while the lock detector reads
the wrong quadrature sign, and the divider, PFD and FLL pump stay off. Relock is the first sample from
which the sampled phase error stays within 50 ps. The specification asks for relock within 2 us after
10 us of standby.

Pin sequence
------------

Every control pin is registered on a reference edge, as ``rtl/pll_sequencer.sv`` gives it.
``tests/logic/standby_pins.py`` records the pins in Icarus on the logic bench's plant, for a restart at the
plant's own phase and one half a ring period off, and ``tests/test_standby.py`` compares every pin of every
period with the timeline in ``pll/standby.py``.

=============  ========  ===============================================================
Edge           State     Pins that change
=============  ========  ===============================================================
H              hold      ``c1_hold`` rises, ``nudge`` falls, the rest keep their levels
H + 1          standby   ``ring_en`` and ``sspd_en`` fall
X              wake      ``c1_hold`` falls, ``ring_en`` and ``sspd_en`` rise
X + k, k >= 4  wake      ``nudge`` is the inverse of quad at sample X + k - 3
=============  ========  ===============================================================

``bias_en`` and ``pfd_clear`` stay high, and ``div_en``, ``fll_en`` and ``preset`` low. The first sample is
on edge X + 1, and nudge can first rise on X + 4, because quad passes two synchroniser flops and the lock
monitor blanks three periods. The FLL returns only after the relock timeout of 382 cycles (7.6 us).

Transistor run
--------------

``make standby`` runs ``signoff sim signoff/pll.toml standby --corner tt_1v80_27C --at ratio=12 --out
build/signoff/standby_dev`` on the whole core (extracted ring, the other blocks schematic with estimated
wire loads), noiseless. Each registered pin comes from a PWL source through a kit buffer, 0.35 ns after its
reference edge. Nudge depends on the run's own samples, so kit cells clocked by a branch of the reference
make it in the deck: two flip-flops on ``quad``, the valid gate and the output register. Every pin is then
read in the middle of every period and compared with the timeline for the run's quad flags.

A run of the core's ring without reference edges places the first sample at the detector's lock lag. A
probe run measures the lag's drift in sampling (1.87 MHz against the free run), and the lock run starts
6.1 mV lower to make it up. The five samples before standby must lie within 50 ps of the lock lag. The run
is split where the ring is stopped (lock and hold edge, 10 us of hold at a 2 ns step, exit), and the last
part stops once five lags 75 ns apart agree within 5 ps.

================================  =========================================================
Figure (tt_1v80_27C, ratio 12)    Value
================================  =========================================================
``relock_ns``                     980 ns
Restart lag and phase             +534.4 ps, 0.321 of a ring period
Quad, nudge after exit            wrong at samples X + 2 to X + 5, nudge in X + 5 to X + 8
``droop_mv`` over the hold        -0.0147 (held filter charge, hold switch injection included)
From 50 ns after the hold edge    +0.017 uV
``vctrl`` step at exit            +0.59 mV against the held filter voltage
Lag before standby, settled       +17.2 ps, -7.1 ps (detector's lock lag -13.1 ps)
Frequency error, last 300 ns      -1.7 ppm
Pin levels checked                2320, none off the timeline
CPU time                          2423 s, of which hold 555 s and exit 1412 s
================================  =========================================================

The run folder is ``build/signoff/standby_dev/spec/standby/tt_1v80_27C_ratio_12.0``. Relock needs the last
15 samples within 10 ps of each other and within 50 ps of the lag held before standby, which a free ring
fails.

Held filter
-----------

The droop below is the model bench's held-filter rate (filter held, bias on, ring and pumps off, in
``build/signoff/standby_model``) times 10 us. It moves the ring by under 1 ppm, and the transistor run's
leakage part (+0.017 uV) agrees with it at tt_1v80_27C.

============  ==================  ==================  ================
Corner        Ratio 12, uV        Ratio 8, uV         Ring, at most
============  ==================  ==================  ================
tt_1v80_27C   +0.023              +0.047              28 Hz
ss_1v71_105C  -1.83               -1.83               579 Hz
ff_1v89_m40C  +0.033              +0.084              134 Hz
============  ==================  ==================  ================

Restart phase
-------------

The ring restarts from a known stopped state on the exit edge, so the first sample finds it
``f * (20 ns - t_start)`` cycles on, where ``t_start`` is its start delay. The start delay varies with
corner, supply, band and mismatch, and its spread over 60 mV of ``vctrl`` on the model bench alone moves the
restart lag by 0.25 to 2.3 ns. The transistor run restarted at +534 ps, outside the model's range at
tt_1v80_27C. You must therefore treat the restart lag as undefined over the whole period. Ranges at ratio 8
wrap through half the 2.5 ns period, and the falling crossing is the detector's unstable zero.

============  =====  ===========  =======  ============================  ================
Corner        Ratio  Start delay  Spread   Restart lags from the model   Falling crossing
============  =====  ===========  =======  ============================  ================
tt_1v80_27C   12     4.65 ns      0.25 ns  -600 to -97 ps                -807 ps
tt_1v80_27C   8      6.85 ns      0.77 ns  +1076 to +122 ps              +1187 ps
ss_1v71_105C  12     5.08 ns      0.28 ns  -194 to +360 ps               -821 ps
ss_1v71_105C  8      6.52 ns      0.30 ns  +1226 to -681 ps              -1158 ps
ff_1v89_m40C  12     4.54 ns      0.31 ns  -766 to -155 ps               -766 ps
ff_1v89_m40C  8      10.06 ns     2.28 ns  whole period                  -1235 ps
============  =====  ===========  =======  ============================  ================

Relock against restart lag
--------------------------

``benches/standby_study.py`` (the last step of ``make standby``) runs the model's sampled loop on the
parameters in ``build/signoff/standby_model``, made by ``signoff sim signoff/pll.toml model -j 3 --out
build/signoff/standby_model``. It starts the loop from 128 restart lags over the period with the filter
at its lock voltage, and from the model's restart lags. The model bench's relock row sweeps 32 lags and the
falling crossing. Each figure is the worst in ns from the exit edge.

============  =====  =========  ==================  ============  ================
Corner        Ratio  Row        128 lags (at lag)   Model range   128, no nudge
============  =====  =========  ==================  ============  ================
tt_1v80_27C   12     1480 ns    1540 ns (-794 ps)   980 ns        1560 ns
tt_1v80_27C   8      1520 ns    1820 ns (+1211 ps)  1320 ns       1680 ns
ss_1v71_105C  12     no relock  no relock           no relock     no relock
ss_1v71_105C  8      1120 ns    1200 ns (-1152 ps)  960 ns        1100 ns
ff_1v89_m40C  12     2340 ns    2640 ns (-690 ps)   2640 ns       2340 ns
ff_1v89_m40C  8      780 ns     900 ns (-1133 ps)   760 ns        960 ns
============  =====  =========  ==================  ============  ================

.. image:: plots/standby_relock.png

From the transistor run's restart lag the model relocks in 880 ns (900 ns without nudge), against 980 ns
on transistors, and its lag undershoots to -105 ps where the transistor run's reaches -219 ps.

The nudge current (2.2 to 4.4 fC a period) always raises ``vctrl``. Near the falling crossing it speeds the
escape on one side and slows it on the other, so it shortens the worst relock in two cases and lengthens
it in three (table). At this size it does not bound the worst case.

Worst case and what fails
-------------------------

The slowest restarts lie within 150 ps of the falling crossing, where the net charge is near zero and the
loop must drift off before the characteristic pulls it in. The charge gain and the bandwidth set the rest.
ff_1v89_m40C ratio 12 has the lowest gain (0.035 fC/ps, 1.18 MHz of bandwidth), and its restart range
reaches the falling crossing. These fail against the specification's 2 us:

* ff_1v89_m40C ratio 12 relocks in 2340 ns on the row's sweep and 2640 ns at worst over 128 lags.
* ss_1v71_105C ratio 12 does not relock from 59 of the 128 restart lags (-352 to -78 ps, and +312 ps up to
  the falling crossing), part of its restart range among them. Its measured characteristic has a second
  rising zero at -89 ps, because its sample at -69.3 ps reads +12.8 fC between -9.5 fC at -73.4 ps and
  -6.3 fC at -36.8 ps. The model's loop parks on that false lock point, 108 ps from the lock point.
* The row's sweep reads up to 300 ns short of the 128-lag worst, so the model bench's relock figure is
  optimistic.

The sample at -69.3 ps is the characteristic sweep's first pumped sample after the detector's enable.
``signoff sim signoff/pll.toml standby_enable --corner tt_1v80_27C,ss_1v71_105C --at ratio=12 -j 2 --out
build/standby_enable`` compares that sample with the one after it. At ss_1v71_105C it carries +21.4 fC
beyond the static slope (+9.96 fC at -159.5 ps, then -12.62 fC at -169.0 ps), at tt_1v80_27C -0.5 fC. The
transient is real but acts once after each enable. Without that one sample, ss_1v71_105C ratio 12 relocks
from every restart lag, in 1320 ns at worst. The characteristic sweep still keeps it, so the relock row
stays unmet there. No transistor run was made at ss_1v71_105C or ff_1v89_m40C.
