CI over its CPU budget
======================

What was seen
-------------

CI run 1 of the runs record (clean clone of commit d93fcb7, eight cores) took 256 core-minutes of CPU
against the 150 that CI may use. Read from the run folders' logs and file times: the six loop benches
took 541 to 873 s each, the detector bench 26 runs (six corners and ratios and twenty mismatch samples)
of 73 to 221 s, the model bench 316 to 548 s a run and as much again in the gm pump fault's six reruns,
and the spur bench 125 to 303 s a run. Within those, the same few simulations came back in every bench:
the band search and tuning on the ring (20 to 40 s), the detector's probe and static sweeps (about 50 s),
and in the model bench the tuning curves of all eight bands (154 s) and the PFD bench deck (55 s).

Cause
-----

- Every ring-only deck carried the gm pump (121 devices), only to load the bias block's ibias leg.
- The model bench measured, at every corner and in every fault rerun, the inputs that only the gain
  table's generator uses: every band's tuning, the PFD's dead zone and the divider's delay.
- The spur bench ran the full static search, though its closed run settles on its own from a rough
  start.
- The settling run always lasted 3 us, though at most corners the loop settles earlier.
- ngspice's default sparse solver: in a detector sweep at tt_1v80_27C, ratio 12 (2806 time points,
  4.4 Newton iterations each) the matrix factor and solve took 6 of its 21 s.

Fix
---

- The ring decks hold ibias with a source at the gm pump's input voltage. The ibias leg is a mirror
  output of its own (XMP5 in the bias schematic), so the ring does not see the change: band search
  9 s and tuning 9 s at tt_1v80_27C, ratio 12, against 20 and 18 s.
- The model bench measures what its rows need: lock point, detector, filter, nudge and, where jitter is
  judged, noise. The Kvco that sets the bandwidth is now the lock point's own, from the tuning points
  30 mV apart, in place of a curve through three points 0.35 V apart. ``make gain-table`` sets
  ``PLL_MODEL_DESIGN_INPUTS=1`` to measure the rest. The model bench took 158 s at tt_1v80_27C, ratio 12,
  against 417 s.
- The spur bench starts its closed run from the probe's estimate of the lock lag: 96 s at tt_1v80_27C,
  ratio 12, against 168 s, and -42.7 dBc against -41.5 dBc in CI run 1.
- The settling run pauses every 0.25 us from 1 us on and ends once the lag has moved by less than
  0.25 ps over the last 0.5 us and by less than 0.5 ps over the window before. At tt_1v80_27C, ratio 8,
  it ended at 2.75 us with the same lock figures as the 3 us run (final error -57.0 ps both, lags within
  0.84 ps of the uninterrupted run); at ratio 12 at 2.5 us.
- Every deck uses the KLU solver, which gave the same net charge to 0.02 % on that sweep in 15.2 s
  against 20.8 s. ngspice runs .noise only with its sparse solver, so the noise decks ask for it. In CI
  run 2 the leakage bench's operating point at ss_1v71_105C failed every stepping method under KLU and the
  transient fallback read -54157 pA; with the sparse solver the same deck reads -23.8 pA, so that bench
  keeps the sparse solver.

Tried and not kept
------------------

- The settling run at 25 steps a ring cycle instead of 50 (tt_1v80_27C, ratio 8): 26 % less CPU, but the
  final error moved from -57.0 to -67.6 ps and the last window's spread from 0.007 to 1.5 ps, so the
  2 ppm test would judge numerical noise.
- The detector's sweeps at 35 steps a cycle (tt_1v80_27C, ratio 12): 17 % less CPU, but the static error
  moved from -9.8 to -18.3 ps and the charge gain by 12 %.
- Device bypass (``bypass=1``): 12 % less CPU on the probe sweep, but its net charge moved by 1.7 fC over
  four periods.

These were development runs of single benches at one corner (``signoff sim``, or ngspice on a copy of a
bench's deck).

Result
------

CI run 3 of the runs record (clean clone of commit fe0962f, eight cores, nothing else running) took 30.4
minutes of wall time and 149.1 core-minutes of CPU, inside the budget by less than one core-minute. The
loop bench is still the largest part (3405 s over six runs), and the KLU solver gave less in CI, with eight
runs at once, than on an idle machine. More room would come from sweeping the detector's probe and static
samples in one run and from a shorter check warm-up, neither tried yet.

The drawn ring
--------------

The extracted ring put the budget out of reach again. Magic writes each finger of a device as its own
instance (306 devices against the schematic's 146), and every ring node carries about 44 fF of wiring with
coupling to its neighbours. Simulating Magic's netlist with each device's parallel fingers merged into one
instance (``layout/merge_fingers.py``, given to ``signoff`` as the project's extraction) ran the ring bench
39 % faster at the same frequency within 0.05 %. A development run of ``signoff run signoff/pll.toml`` on
commit 5a81b13, with other runs sharing the cores for part of it, still took 182.9 core-minutes (36.0
minutes of wall time): loop 4104 s, detector 2242 s, model 1019 s and spur 614 s of ngspice CPU. The
quadrature bench's search now stops within 2 MHz of 600 MHz, which saves about one final run a sample. The
budget stays open in the pending list with the final run's figure.

CI run 4 of the runs record then took 187.5 core-minutes of CPU and 37.3 minutes of wall time, with nothing
else running. CI run 5, on the same figures, took 196.2
core-minutes and 39.6 minutes.

The measured loop
-----------------

CI run 7 took 269.0 core-minutes and 52.3 minutes of wall time on a machine of CI run 5's speed. The
settling run now ends once settled (it had run to 3 us at most cases, failure note on the settling run's
stop), but the loop's measurements grew: the lock point runs the ring with the core's own next stages and
a third run (about 45 s against 17 s at tt_1v80_27C ratio 12), the static sweep holds each of its lags two
periods (35 s against 21 s), the characteristic takes 32 to 36 periods with settled history (125 s against
65 s), and the model bench measures the lock band over the lock region (about 50 s). These run in every
loop, model and detector run and in the gm pump fault's reruns. The long benches now start first, and each
bench's cap leaves room for a machine three times slower. The budget stays open.
