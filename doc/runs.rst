Run record
==========

Each run below names its command, the commit it ran on and its corner. Figures come from the extracted ring
and the other blocks' schematics with estimated wire loads, from the bare schematics where a run says so, or
from the model fed by block simulations of the same corner, and each says which. Runs before the drawn ring
(CI run 3 and earlier) used the ring's schematic with its estimated wire loads.

CI run 10: the datasheet names the clock outputs' load
------------------------------------------------------

``.ci/run`` on a clean clone of commit ca030f4, with ``shared/`` copied beside it, an empty home folder and
``CI=true``, on this machine (8 cores), with no other simulation running. Since CI run 9 the tree changed in
the transistor check's code (the ring lags found once, the same figures) and in documents alone (the run
record, the README, the datasheet, a failure note and the pending list); no circuit, deck or limit changed.
``signoff run signoff/ring.toml`` ended in SIGNOFF PASS (its layout fault caught by LVS) and ``signoff run
signoff/pll.toml`` in SIGNOFF OPEN, every failed item on the pending list, and the project's tests passed
(330). The run took 4175 s of wall time (69.6 minutes) and 388.4 core-minutes of CPU (385.2 user, 3.2
system). The benches' own ngspice CPU, summed from the CPU lines of each run's command log: loop 6811 s over
six runs (at most 1407 s, 23 of its cap's 100 minutes), detector 4602 s over 26 (at most 283 s), model 3774 s
over six (at most 734 s), codes 1711 s over thirteen and spur 1244 s over six; the spec group took 2924 s and
the faults group 1190 s. Every figure compared here (the failed rows, lock_flags, lock_window_margin,
static_phase_error, power, jitter and the flow's slacks) is the same as in CI run 9; the CPU rose by about
12 % on the same work, and its cause was not looked into. The faults read as in CI run 9. The plots were not
redrawn.

CI run 9: the lock point inside the lock detector's window
----------------------------------------------------------

``.ci/run`` on a clean clone of commit dec6623, with ``shared/`` copied beside it, an empty home folder and
``CI=true``, on this machine (8 cores), with no other simulation running. ``signoff run signoff/ring.toml``
ended in SIGNOFF PASS (its layout fault caught by LVS) and ``signoff run signoff/pll.toml`` in SIGNOFF OPEN,
every failed item on the pending list, and the project's tests passed (330). The run took 3948 s of wall time
(65.8 minutes) and 345.4 core-minutes of CPU (340.7 user, 4.7 system). The benches' own ngspice CPU: loop
6221 s over six runs (at most 1399 s, 23 of its cap's 100 minutes), detector 3963 s over 26 (at most 236 s),
model 2104 s over six, codes 1828 s over thirteen and spur 1006 s; the spec group took 2573 s and the faults
group 1315 s. Every row read as in development run 9 below: lock_flags met at every corner and ratio,
lock_window_margin 26.0 to 63.0 ps, static_phase_error met. The faults: the divider's, the logic's reset
fault and the drawn ring's layout fault were caught; gmpump_half_degeneration and logic_lock_without_inwin
cannot be caught while their rows fail without them, and stand in the pending list. The plots were not
redrawn from this run; those of development run 9 stand, from the same tree.

Development run 9: the later pump pulse and the stronger dump follower
----------------------------------------------------------------------

``signoff run signoff/pll.toml`` on the working tree that CI run 9 checks, on this machine (8 cores), with
no other simulation running; build/signoff/pll. It took 67 minutes of wall time (spec group 2539 s, faults
group 1257 s). The benches' own ngspice CPU: loop 6306 s over six runs (at most 1464 s at ff_1v89_m40C
ratio 12, whose settling run went the whole 3 us), detector 3346 s over 26, model 2207 s over six, codes
1671 s over thirteen and spur 769 s. Its verdict was FAIL only because the pending list still held
static_phase_error, which it met; that row was then removed, and every other failed item stood under a
pending row. The plots ``lock_400mhz.png``, ``lock_600mhz.png`` and ``phase_noise_ss_600mhz.png`` were
redrawn from it (``benches/plot_noise.py``: 10.35 ps at ss_1v71_105C ratio 12, of which the bias 10.21 ps).

What changed since CI run 8, and what it shows:

- The pump pulse starts about 2 ns after the hold edge instead of 0.4 ns, and the gm pump's dump follower
  has a 30 uA tail instead of 5 uA (failure note on the lock point outside the lock window). The static
  error reads -37.5 to +11.8 ps at the corners and -52.1 to +10.9 ps over twenty mismatch samples, so
  static_phase_error is met. The charge gain at code 0 and 400 MHz rose from 0.031 to 0.052 fC/ps at
  tt_1v80_27C.
- The loop bench's transistor check runs 14 periods more, and over its last eight the lock detector's quad
  and inwin read high at every corner and ratio (new row lock_flags). The static lock point lies 26.0 to
  63.0 ps inside the window's nearer edge (new row lock_window_margin, at least 25 ps). On the tree of CI
  run 8 the same check read inwin low in all eight periods at tt_1v80_27C ratio 8 and the margin -3.8 ps
  (build/dev/loop2_tt8). The settling run starts 300 ps from the lock point instead of 250 ps, because the
  gm pump's enable moves the ring's phase by up to about 65 ps at ff_1v89_m40C ratio 8 before the first
  sample.
- The gain table was regenerated (``PLL_MODEL_DESIGN_INPUTS=1 signoff sim signoff/pll.toml model`` and
  ``python3 -m pll.model.table``) on the tree before the follower's input pair went from L 1 to L 0.5,
  which moved the static lock point by about 1 ps and the characteristic's slope by under 1 % at
  tt_1v80_27C and ff_1v89_m40C ratio 8 (build/dev/loopH). Ratio 8 now takes codes 2 and 0, ratio 12
  codes 2, 1 and 0, and the relock timeout is 330 cycles.
- Model: bandwidth 0.32 to 13.36 MHz over the lock region (1.97 to 12.40 MHz at the lock points, 12.40 at
  ff_1v89_m40C ratio 8 with code 0), margin 17.8 to 46.0 degrees (54.5 to 64.5 at the lock points),
  relock 0.62 to 1.54 us, jitter 10.35 ps (600 MHz) and 10.95 ps (400 MHz) at ss_1v71_105C, estimated,
  FLL damping 0.75 to 1.03.
- model_agreement reads 9.5 to 70.7 % and check_agreement 6.9 to 98.1 %; check_agreement now misses at
  ff_1v89_m40C ratio 12 and 8 and at tt_1v80_27C ratio 12, where it was met in CI run 8 (pending list).
- The logic bench fails 18 of 103 cases against 25; the fast corner's cold starts and standby exits now
  claim lock.
- Spur -38.7 to -44.9 dBc, power 8.04 mW, flow setup 1.604 ns and hold 0.116 ns with no violation.

CI run 8: the FLL pump's code, the new gm pump and the tracking pulser
---------------------------------------------------------------------

``.ci/run`` on a clean clone of commit 06d0750, with ``shared/`` copied beside it, an empty home folder and
``CI=true``, on this machine (8 cores), with no other simulation running. ``signoff run signoff/ring.toml`` ended in SIGNOFF PASS (its layout fault caught by LVS) and ``signoff run signoff/pll.toml`` in SIGNOFF OPEN, every failed item on the pending list, and the project's tests passed (326). The run took 2925 s of wall time (48.7 minutes) and 267.7 core-minutes of CPU (264.2 user, 3.5 system). The benches' own ngspice CPU: loop 4011 s over six runs (at most 866 s, 14 of its cap's 60 minutes), detector 3372 s over 26 (at most 196 s), model 1896 s over six (at most 384 s), spur 804 s, and the new codes bench 1520 s over thirteen (at most 124 s); the spec group took 1878 s and the faults group 1004 s. The faults: the divider's, the logic's reset fault and the drawn ring's layout fault were caught; gmpump_half_degeneration and logic_lock_without_inwin cannot be caught while their rows fail without them, and stand in the pending list. The plots in ``doc/plots`` were redrawn from this run: the lock transients at tt_1v80_27C and the phase noise by source at ss_1v71_105C ratio 12 (``benches/plot_noise.py``: 10.63 ps, of which the bias 10.49 ps and the ring 1.43 ps). The flow read 1.761 ns of setup slack at the slow corner and 0.112 ns of hold slack at the fast corner, no violation, die 33248 um2 (13622 um2 of cells, 1690 instances) and 2.33 mW; a development run of the same tree read 1.485 ns, 0.119 ns and 32660 um2, so the flow's placement is not repeatable to the picosecond.

What changed since CI run 7, and what it shows:

- The redesign of the tuning law was tried and is not in the design. A ring with saturated starves split
  into a fixed and a control share followed its current only as I^0.54 to I^0.66 at the slow corner's band
  0 and could stick in an even state, and the bias with the amplifier that goes with it drives four gate
  lines that the present ring does not have (failure notes on the saturated starves' slope, the ring's even
  state, the bias's control amplifier, its fixed share and supply pushing). The present ring now prints
  kvco_flatness (14.1 to 15.6) and its slope against its starve current (0.46 to 1.45), both open.
- Two folded layouts were drawn: one of the present ring (DRC clean, LVS match, 28.9 to 31.4 fF a node,
  0.77 to 0.79 of the schematic in band 0, 14212 um2) and one of the redesign's stand-in ring (27 to 31 fF,
  0.72 to 0.75). Neither reaches 20 fF or 0.85, and the drawn ring is unchanged (failure notes on the fold).
- The FLL pump takes a 2-bit current code (24, 36, 54 and 78 uA at typical) from its own column of the
  table. The model bench's FLL damping in the searched band reads 0.75 to 1.03 at every corner and ratio
  (rows met); over every band that locks, the table run leaves 1 of 27 lock points outside 0.7 to 1.5.
- The gm pump's input stage runs 20 uA a side over 20 kOhm with standard-vt mirrors, so its random zero is
  about 8 mV rms against tens of millivolts; its code is still linear (three attempts at the geometric code,
  failure notes). The pulser's hold ramp charges through a resistor of the slope buffer's material, so the
  two paths match within 27.4 ps at every corner, ratio and crossing (development decks).
- The gain table keeps at least 1.5 MHz at every lock point (failure note on the gain code at the fast
  corner) and its relock timeout now holds the lock claim. Relock reads 0.82 to 1.40 us, so the relock row
  is met; jitter at ss_1v71_105C reads 10.63 ps (600 MHz) and 11.32 ps (400 MHz), estimated.
- Static error without mismatch reads -79.7 ps at worst (tt_1v80_27C ratio 8); under mismatch ratio 12 stays
  within -55.8 to -11.4 ps but ratio 8, at code 0, reads -140.8 to -53.4 ps, five of ten outside.

CI run 7: the sampled loop over its lock region
-----------------------------------------------

``.ci/run`` on a clean clone of commit 45c34b2, with ``shared/`` copied beside it, an empty home folder and
``CI=true``, on this machine (8 cores), with no other simulation running. ``signoff run signoff/ring.toml``
ended in SIGNOFF PASS (its layout fault caught by LVS) and ``signoff run signoff/pll.toml`` in SIGNOFF OPEN, every failed item on the pending list, and the project's tests passed
(298). The run took 3135 s of wall time (52.3 minutes) and 269.0 core-minutes of CPU (265.4 user,
3.6 system). The benches' own ngspice CPU: loop 4570 s over six runs (at most 917 s, 15 of its cap's 60 minutes), detector 3985 s over 26 (at most 242 s), model 1649 s over five that finished (at most 420 s), spur 799 s, and the gm pump fault's six model reruns 1871 s; the spec group took 2014 s and the faults group 1066 s. The faults: the divider's, the logic's reset fault and the drawn ring's layout fault were caught; gmpump_half_degeneration and logic_lock_without_inwin cannot be caught while their rows fail without them, and stand in the pending list. CPU rose from CI run 5's 196.2 core-minutes on a machine of the same speed, because the lock point now runs the ring with the core's next stages and a third run (about 45 s against 17), the static sweep holds each lag two periods (about 35 s against 21), the characteristic takes 32 to 36 periods (about 125 s against 65), and the model bench measures the lock region (about 50 s); the settling run now ends once settled (2.25 to 3 us, failure note on the settling run's stop). The plots in ``doc/plots`` were redrawn from this run: the lock transients at tt_1v80_27C, the ring's bands and the phase noise by source at ss_1v71_105C ratio 12 (11.93 ps)..

What changed since CI run 6, and what it shows:

- The model's bandwidth, margin and peaking come from the sampled loop gain in z, with the pulse delay and
  width and no hold lag. At the lock points it gives 1.88 to 6.23 MHz and 62.8 to 65.6 degrees; over the
  lock vctrl plus or minus 0.25 V, measured on the lock band in one run, 0.24 to 8.30 MHz and 13.7 to 47.8
  degrees, because each band is steep at its foot and flat at its top. Both rows stay open for the ring
  that follows its current. The continuous form is printed beside (at tt_1v80_27C ratio 12, 2.03 MHz and
  58.7 degrees at the lock point against the sampled 1.88 MHz and 62.8 degrees).
- The detector characteristic is swept once round the ring period with each sample's history settled and
  is checked against the static sweep. It passed at five cases; at ff_1v89_m40C ratio 12 it fails (a fall
  of 0.67 fC near the zero), so the model bench prints nothing there and the loop bench compares nothing
  with the model there. ss_1v71_105C ratio 12 now relocks in 1100 ns, and relock reads 860 to 1820 ns at
  the five cases.
- The filter is simulated at the corner (R 2933 to 4128 ohm, C1 88.4 to 112.2 pF), and the detector noise
  adds the reference receiver, the pulser and the sampler's kT/C. Jitter at ss_1v71_105C reads 11.93 ps at
  600 MHz and 10.09 ps at 400 MHz, estimated, so the jitter row is met; the stretch row is not.
- The ring decks carry the core's next stages and start the ring near its balance point: the ring's own
  drift in the ten-period check reads -296 to +124 ppm, but +747 ppm at ff_1v89_m40C ratio 8, against
  about 3000 ppm before. The check now judges the filter's charge and starts the ring 100 ps late.
- Every loop bench locked. The model starts from the settling run's own first sample and first pulse:
  model_agreement reads 6.3 to 54.2 % (none at ff_1v89_m40C ratio 12), and the check's correction against
  the model's at the same lags 1.5 to 48.1 %.
- Static error under mismatch at tt_1v80_27C reads -127.9 to +67.0 ps over twenty samples, four outside
  100 ps; every sample finds its zero. Spur -39.2 to -48.7 dBc.
- The logic has an 8-bit count, a four-window search with near ties towards the faster band, the band step
  for an FLL pinned on one side, standby in every state and a lock flag after 128 periods. The logic bench
  runs 103 cases and 27 fail (pending list). The flow: setup 1.779 ns at the slow corner, hold 0.095 ns at
  the fast corner, no violation, die 32678 um2, 1.97 mW at the slow corner.

CI run 6: the logic's flow, the standby study and the datasheet
---------------------------------------------------------------

``.ci/run`` on a clean clone of commit 00983f4 with an empty home folder, on this machine (8 cores), with no
other simulation running. ``signoff run signoff/ring.toml`` ended in SIGNOFF PASS (ring area 10004 um2, its
layout fault caught by LVS) and ``signoff run signoff/pll.toml`` in SIGNOFF OPEN, and the project's tests
passed (228). The run took 5188 s of wall time (86.5 minutes: the clock source's spec group 4053 s, its
faults group 1049 s) and 470.5 core-minutes of CPU (466.3 user, 4.2 system). Every row figure reads as in
CI runs 4 and 5, but every bench took about 2.4 to 2.7 times the CPU of CI run 5 on the same code (loop
10969 s over six runs against 4127 s, at most 2336 s against 922 s; detector 5956 s over 25, at most 412 s;
model 2807 s, at most 531 s; spur 1536 s), so this machine ran that much slower than the one of CI run 5.
The longest loop run used 39 of its bench's 45 minutes, which is not well inside the cap; the CPU and the
wall time stand in the pending list (``ci-cpu-budget``).

New in this run: the flow bench took the logic through the stock OpenROAD flow for sky130hd (701 s of CPU,
of which detailed routing 406 s and global routing with timing repair 198 s): setup slack 1.898 ns at the
slow corner (3.232 ns fast), hold slack 0.078 ns at the fast corner (0.253 ns slow), no routing, antenna or
DRC violation, 5 % derate early and late on cells and nets, core 22094 um2 (die 25144 um2, 1218 cells of
10426 um2), and 0.99 mW at the slow corner with the flow's default switching activity; the four flow rows
are met. The benches without a row (power_blocks, drift, standby, standby_enable) were not run, as the
report says. Faults: the divider's (divider_high 0 MHz), the logic's reset fault (logic_reset 175 unknown
bits) and the drawn ring's layout fault were caught; the gm pump fault moved phase_margin at ff_1v89_m40C
ratio 8 from 44.2 to 40.0 degrees, but the row fails without it, and logic_lock_without_inwin's row fails
without it too, so both stay pending.

The plots in ``doc/plots`` were redrawn from this run: the lock transients of tt_1v80_27C, the extracted
ring's tuning curves at the three corners (``benches/plot_ring.py``), the phase noise by source at
ss_1v71_105C ratio 12 (``benches/plot_noise.py``: 11.66 ps, of which the bias 11.48 ps) and the layout.

Crossings on the drawn ring
---------------------------

``make crossings`` on commit 0ad942e ran each block's shortest bench once more at the five crossings that
the sign-off corners leave out: the ring, divider, PFD, leakage and quadrature benches (no mismatch
samples) and the detector bench at ratio 12, on the extracted ring with its fingers merged and the other
blocks' schematics with estimated wire loads. The passive crossings take the slow transistors with the low
resistor and capacitor corner at 1.71 V and 105 C, and the fast transistors with the high passive corner
at 1.89 V and -40 C, from a configuration that the target writes into ``build/signoff/crossings``. The run
took 1117.5 s of wall time and 30.0 core-minutes of CPU, three benches at a time.

.. list-table:: Crossings of process, supply, temperature and passives
   :header-rows: 1

   * - Crossing
     - Bands
     - Divider
     - PFD dead zone
     - Leakage onto vctrl
     - Static error, ratio 12
     - Quadrature
   * - ss, 1.71 V, -40 C
     - 186.6 to 864.4 MHz, overlap 86.3 % (second run, see below)
     - 200 to 1000 MHz
     - 0.26 ns
     - 2.5 pA
     - 56.2 ps
     - 2.67 ps
   * - ss, 1.89 V, -40 C
     - 212.6 to 970.7 MHz, overlap 86.1 %
     - 200 to 1000 MHz
     - 0.22 ns, under the 0.25 ns of the own row
     - 4.1 pA
     - 6.2 ps
     - 2.97 ps
   * - ff, 1.71 V, 105 C
     - 353.6 to 756.5 MHz, overlap 69.1 %
     - 200 to 1000 MHz
     - 0.38 ns
     - -23.8 pA
     - -329.9 ps, outside the 100 ps of static_phase_error_corners
     - 1.99 ps
   * - ss, low R and C, 1.71 V, 105 C
     - 317.4 to 662.8 MHz, overlap 62.0 %
     - 200 to 1000 MHz
     - 0.30 ns
     - -23.8 pA
     - 22.4 ps
     - 1.09 ps
   * - ff, high R and C, 1.89 V, -40 C
     - 199.8 to 1106.8 MHz, overlap 90.0 % (second run, see below)
     - 200 to 1000 MHz
     - 0.28 ns
     - 4.1 pA
     - -31.0 ps
     - 2.25 ps

Two failures came out of the run. In its first pass the ring bench printed no band figures at the slow
process, 1.71 V and -40 C, and at the fast process with high passives: band 0 at 0.5 V started there, but
too slowly for the bench's window to hold its seventh edge (409.5 and 438.2 MHz once measured). The bench
now runs a ring that has started but not reached its seventh edge once more with twice the window (failure
note on the ring bench's window); the band figures of those two rows come from reruns of the mended
bench alone at the same crossings on commit 01e875f (``signoff sim`` of the ring bench with the same
corner and overrides, into ``build/signoff/crossings/*_ring``). At the fast process with 1.71 V and 105 C the detector's charge gain
falls to 0.020 fC/ps, against 0.071 to 0.139 fC/ps at the other crossings, with about +1 fC left at zero
lag, so its static error reads -329.9 ps; the stage that loses the gain is not found yet, and the case
stands in the pending list as ``detector-fast-hot-crossing``. The PFD's dead zone at the slow process,
1.89 V and -40 C stays 0.03 ns under its own row's floor (``pfd-dead-zone-crossing``). Everything else
held at every crossing.

Ring drift in lock
------------------

``make drift`` on commit 83fa436 ran the drift bench (``benches/drift.sp``) on the extracted ring at each
process corner's own passives, at -40, -5, 30, 65 and 105 C and at 1.71 and 1.89 V: ten runs a corner, each
reading every band at vctrl 0.5 V, mid-supply and 1.2 V with the ring already running and three tap
receivers on every tap, as in the core. It took 10.3 minutes of wall time, three runs at a time, so at most
31 core-minutes. ``benches/drift_report.py`` then repeats the logic's band search on the readings and finds
how far the temperature can move from calibration before the lock vctrl leaves 0.5 to 1.2 V. With band and
vctrl held, the top of a band moves -2191 to -1588 ppm/C and its bottom +511 to +2148 ppm/C; the top moves
+54 to +74 % per volt of supply. With the supply held, a band chosen at -40 C keeps vctrl in its window only
up to -29 C (tt, 600 MHz), -24 C (ss, 600 MHz), 1 C (ss, 400 MHz) and -8 C (ff, 600 MHz), and the search at
105 C and 1.89 V for 600 MHz already leaves the lock beyond 1.2 V at tt and ss. The range is narrower than
the specification's -40 to 105 C; the table is in the datasheet, and the case stands in the pending list
as ``band-drift``. A first pass of the sweep read no frequency at one slow point of the ss corner, because
the deck's read wanted two cycles of a slow band 7 inside its window; it now takes one.

Supply power by block
---------------------

``make power-blocks`` on commit 01e875f (tt_1v80_27C, 600 MHz in lock, helper off; 300 s of CPU) split the
core's supply by block in a copy of the core that ``benches/power_blocks.py`` writes at run time: ring 4.938
mW, bias 0.942, sampler 0.784, output buffers 0.397 (clk_cmd) and 0.401 (clk_dqs), gm pump 0.188, tap
receivers 0.128, lock detector 0.117, pulser 0.074, divider 0.025 (disabled), filter, PFD and FLL pump
0.006 together; 8.000 mW in all, equal to the whole core's figure within 2 nW.

Standby exit
------------

``make standby`` on the working tree that became commit 00983f4 (the bench's later edits renamed names
and docstrings only): the standby bench on the whole transistor core at tt_1v80_27C, ratio 12
(``build/signoff/standby_dev``, 2423 s of CPU: hold 555 s, exit and relock 1412 s), the detector's enable
transient at tt_1v80_27C and ss_1v71_105C (``build/standby_enable``), the model bench at the three corners
(``build/signoff/standby_model``, whose relock figures read as in CI run 4: 1480, 1520, none, 1120, 2340
and 780 ns) and the study over 128 restart phases. On transistors the loop relocked in 980 ns from a
restart lag of +534.4 ps, with -0.015 mV of droop over the hold and every one of 2320 pin levels on the
logic's timeline. In the model the worst over 128 restart phases is 1540, 1820, no relock (59 of 128),
1200, 2640 and 900 ns in the same order; the study in the standby page gives the causes. Two earlier
attempts of the transistor run failed in the bench's own lock check before standby: the core's ring runs
1.87 MHz faster while the detector samples than the ring bench's lock point gives, so the bench now
measures the drift with a probe run and starts the lock run 6.1 mV lower.

CI run 5: the final run on the drawn ring
-----------------------------------------

``.ci/run`` on a clean clone of commit f412eba with an empty home folder, on this machine (8 cores), with no
other simulation running. The commits since CI run 4 drew the ring's metal drops with one procedure (the
GDS is the same on every layer), took the quadrature bench's tap receiver from the core file, and changed
documents. ``signoff run signoff/ring.toml`` ended in SIGNOFF PASS and ``signoff run signoff/pll.toml`` in
SIGNOFF OPEN, with all 27 row results reading as in CI run 4, and the project's tests passed (154). The run
took 2375 s of wall time (39.6 minutes: the clock source's spec group 1637 s, its faults group 690 s) and
196.2 core-minutes of CPU (193.3 user, 2.9 system), 46.2 over the budget. The benches' own ngspice CPU:
loop 4127 s over six runs (at most 922 s), detector 2759 s over 25 (at most 191 s), model 1024 s (at most
202 s), spur 598 s, and the gm pump fault's model reruns 1074 s; every run stayed inside its bench's cap.
The same figures on the same code took 8.7 core-minutes more than in CI run 4, so the CPU figure varies by
about 5 % between runs on this machine.

CI run 4: the drawn ring in the loop
------------------------------------

``.ci/run`` on a clean clone of commit e3d46ef with an empty home folder, on this machine (8 cores), with no
other simulation running. ``signoff run signoff/ring.toml`` ended in SIGNOFF PASS (16.8 s) and ``signoff run
signoff/pll.toml`` in SIGNOFF OPEN: every failed item stands in ``signoff/pending``, and the project's tests
passed (154). The run took 2237 s of wall time (37.3 minutes: the clock source's spec group 1545 s, its
faults group 648 s) and 187.5 core-minutes of CPU (184.8 user, 2.7 system), 37.5 core-minutes over the
150 of the budget (failure note on the CPU budget). The benches' own ngspice CPU: loop 3841 s over six runs
(at most 837 s), detector 2494 s over 25 runs that finished (at most 186 s), model 1077 s over six (at most
212 s), spur 649 s over six, and the gm pump fault's six model reruns 1036 s; every run stayed far inside
its bench's cap (45 minutes for the loop, 15 for the model, 10 for the detector and spur). Every bench of
the clock source simulated the extracted ring, with its parallel fingers merged; the other blocks are
schematics with estimated wire loads. A first attempt on commit 85678b7 failed in the drawn ring's
fault check: the fault's build remade the merged extraction, whose ``signoff extract`` refused the
faulty layout, so the build failed instead of LVS; the fault now rebuilds only the GDS (commit e3d46ef).

.. list-table:: Loop bench, CI run 4 (settling run with the behavioural ring, transistor check)
   :header-rows: 1

   * - Corner, ratio
     - Settling run length
     - Final error
     - Agreement
     - CPU
   * - tt_1v80_27C, 12
     - 3.00 us
     - -11.5 ps
     - 20.8 %
     - 742 s
   * - tt_1v80_27C, 8
     - 1.75 us
     - -53.6 ps
     - 21.6 %
     - 475 s
   * - ss_1v71_105C, 12
     - 3.00 us
     - +20.3 ps
     - 23.7 %
     - 738 s
   * - ss_1v71_105C, 8
     - 2.50 us
     - -51.0 ps
     - 26.3 %
     - 456 s
   * - ff_1v89_m40C, 12
     - 3.00 us
     - -13.1 ps
     - 17.5 %
     - 837 s
   * - ff_1v89_m40C, 8
     - 1.75 us
     - -52.1 ps
     - 31.3 %
     - 594 s

Every case read locked, with the transistor check's count and correction sign right.

Model bench, same run (gain codes of gain table run 3): bandwidth 1.84 (tt_1v80_27C, 12), 1.87 (tt, 8),
2.92 (ss_1v71_105C, 12), 2.31 (ss, 8), 1.18 (ff_1v89_m40C, 12) and 9.25 MHz (ff, 8); phase margin 58.0,
58.2, 59.0, 58.9, 52.4 and 44.2 degrees; jitter at ss_1v71_105C 11.7 ps (ratio 12) and 13.5 ps (ratio 8),
estimated; relock 1480, 1520, no relock within the 50 us span, 1120, 2340 and 780 ns.

Extracted ring and the other rows: bands 239.9 to 1143.6 MHz with at least 69.0 % overlap (band 0 at 1.2 V
653.0 MHz at ss_1v71_105C, 872.0 at tt_1v80_27C; band 7 at 0.5 V 283.7 MHz at ff_1v89_m40C), and
ring_band_high of the drawn ring alone (Magic's netlist, fingers not merged) 652.1 MHz at worst; divider 200 to 1000 MHz; static error without
mismatch -68.5 to +19.0 ps; under mismatch at tt_1v80_27C ratio 8 -112.0 to +15.6 ps (one of ten outside
100 ps) and ratio 12 -109.6 to +52.2 ps (two outside) with one sample finding no zero; spur -41.0 dBc at
worst (ss_1v71_105C, 12); power 8.00 mW; PFD dead zone 0.28 to 0.38 ns; leakage onto vctrl -23.8 to +4.1 pA;
quadrature spacing 1.16 to 8.65 ps over ten mismatch samples at tt_1v80_27C and 1.73 to 3.04 ps at the three
corners; the logic bench 4 failed cases, cal_fail flagged, no unknown output after reset.

The plots in ``doc/plots`` come from this run: the lock transients of tt_1v80_27C (``lock_600mhz.png``,
``lock_400mhz.png``), the tuning curves of the extracted ring (``ring_bands.png``, ``benches/plot_ring.py``)
and the phase noise at ss_1v71_105C ratio 12 (``phase_noise_ss_600mhz.png``, ``benches/plot_noise.py``):
11.66 ps in all, of which the bias 11.48 ps, the ring 1.57 ps and the filter resistor 0.71 ps, with the ring
alone at -107.4 dBc/Hz at 1 MHz. The layout picture (``ring_layout.png``) is of the same layout.

Faults: the layout fault was caught by the drawn ring's LVS (port band0 with one gate too many, band1 one
too few); the divider fault by divider_high; the gm pump and logic faults stand pending, because
phase_margin and logic_bench fail without them.

Attempts on the open rows
~~~~~~~~~~~~~~~~~~~~~~~~~

Best figures are CI run 4's unless said. What was tried on each row that stays open, beyond the attempts
listed under CI run 3:

- phase_margin (met in CI run 3 at 52.7 degrees, 44.2 now at ff_1v89_m40C ratio 8). 1: the gain table
  regenerated on the extracted ring (code 0 there already); 2: a bank 2.2 times larger to move the lock
  point up the window, not taken (failure note on the fast corner's band 7).
- bandwidth (best: met at tt and ss, both ratios). The same two attempts; ff_1v89_m40C stays outside at
  both ratios.
- jitter (best 11.7 ps at ratio 12, met; 13.5 ps at ratio 8). The resized ring and replica moved it from
  13.0 and 16.2 ps; no noise work yet.
- relock (best: four of six cases). tt_1v80_27C ratio 8 now relocks in 1520 ns; ss_1v71_105C ratio 12
  still does not, and ff_1v89_m40C ratio 12 takes 2340 ns.
- logic_bench (best 4 failed cases). 4: the FLL timeout kept above the logic's gear schedule (384 cycles)
  when the model's FLL settled faster than the gear allows; the ratio 8 cold starts at ss and ff still
  time out.
- CPU budget. 1: the extracted ring's parallel fingers merged (39 % less CPU on the ring decks); 2: the
  quadrature search stopped within 2 MHz.

The drawn ring
--------------

``signoff run signoff/ring.toml`` on commit 7a49f29 (development run, 16.7 s of wall time) ended in SIGNOFF
PASS. DRC found no violation in Magic's full rules or the kit's KLayout deck, LVS matched 146 devices and 16
ports, ring_band_high read 870.7 MHz at tt_1v80_27C, 652.1 MHz at ss_1v71_105C and 1141.5 MHz at
ff_1v89_m40C on the extracted netlist, the planted layout fault (bank switch of bit 1 in the fourth slice on
the band0 line) was caught by LVS, and the ring's area is 10003.8 um2.

The ratio of the extracted ring to its bare schematic (the same sizes, no wire loads) came from ``signoff
sim signoff/pll.toml ring`` at each corner, once on the extracted ring of commit c2c631a and once with
``--schematic``. Band 0 carries only the node's wiring and devices, band 7 the bank's capacitors as well, so
the ratio is lowest in band 0.

.. list-table:: Ring bench, extracted against bare schematic
   :header-rows: 1

   * - Corner
     - Band 0 at 1.2 V, extracted / schematic
     - Band 7 at 0.5 V, extracted / schematic
     - Kvco band 0, extracted / schematic
     - Kvco band 7, extracted / schematic
   * - tt_1v80_27C
     - 873.9 / 1205.1 MHz (0.725)
     - 268.4 / 314.7 MHz (0.853)
     - 422 / 522 MHz/V (0.81)
     - 252 / 270 MHz/V (0.93)
   * - ss_1v71_105C
     - 654.1 / 909.8 MHz (0.719)
     - 239.6 / 276.6 MHz (0.866)
     - 209 / 263 MHz/V (0.79)
     - 117 / 127 MHz/V (0.92)
   * - ff_1v89_m40C
     - 1146.5 / 1562.6 MHz (0.734)
     - 285.5 / 338.1 MHz (0.844)
     - 846 / 1035 MHz/V (0.82)
     - 538 / 577 MHz/V (0.93)

Kvco is the slope between 0.65 and 1.05 V. The first drawn ring ran at 0.69 of its schematic in band 0 at
tt_1v80_27C and reached only 592.0 MHz at ss_1v71_105C; the starves, the pair and the replica were resized
from that measurement (failure note on the extracted ring). The extracted node capacitance to everything
else is 43.8 to 44.5 fF on the eight nodes (the extraction of that sign-off run).

A larger bank was tried next, to move the fast corner's 400 MHz lock point up the control window, where
Kvco is lower (phase_margin at ff_1v89_m40C ratio 8, below). With the bank 2.2 times larger (capacitors
5.05, 7.2 and 6.9 by 15.2 um) the fast corner's band 7 read 406 MHz at 0.85 V in scaled scratch runs, but
the drawn and extracted ring then reached only 637.1 MHz at ss_1v71_105C and did not start at 0.5 V in
bands 1, 3 and 4 there. It was not taken.

Crossings (``make crossings`` on commit 9e915f0, extracted ring, the other blocks' schematics):

.. list-table:: Crossings of process, supply and temperature
   :header-rows: 1

   * - Crossing
     - Bands
     - Divider
     - PFD dead zone
     - Leakage onto vctrl
   * - ss, 1.71 V, -40 C
     - band 0 does not start at 0.5 V, so the bench prints failing band figures
     - 200 to 1000 MHz
     - 0.26 ns
     - 2.5 pA
   * - ss, 1.89 V, -40 C
     - 212.6 to 970.7 MHz, overlap 86.1 %
     - 200 to 1000 MHz
     - 0.22 ns, under the 0.25 ns of the own row
     - 4.1 pA
   * - ff, 1.71 V, 105 C
     - 353.6 to 756.5 MHz, overlap 69.1 %
     - 200 to 1000 MHz
     - 0.38 ns
     - -23.8 pA

The slow and cold crossing is the one where design review R5 expected the ring to stop near 0.5 V; the
extracted ring latches there in band 0 (failure note on the ring's common-mode state). The PFD's dead zone
at the slow process with high supply and cold is 0.03 ns under its own row's floor, and stands in the
pending list.

``make binned`` (commit 9e915f0) ran the ring bench on the kit's binned library at typical with the
resized ring's bare schematic: 370.6 to 1326.4 MHz with 68.7 % overlap, with no device outside the
library's bins.

Quadrature (``benches/quadrature.sp``): 2.27 ps at tt_1v80_27C on the extracted ring of commit 7a49f29
(development run, 43.6 s of CPU). On the bare schematic its development runs read 2.1 ps (tt_1v80_27C), 2.1 ps
(ss_1v71_105C) and 4.9 ps (ff_1v89_m40C), and 0.85 to 4.80 ps over ten mismatch samples at tt_1v80_27C; at
the ring's taps the spacing error is only 0.07 to 0.24 ps, and the rest comes from the two output buffers.
While the bench measures, the ring's period still shrinks by about 7 ps over its eight cycles at
tt_1v80_27C (vbp recovering from the enable), which reads about 0.9 ps high against the mean period.


CI run 3: the final run of the acquisition and calibration work
---------------------------------------------------------------

``.ci/run`` on a clean clone of commit fe0962f with an empty home folder, on this machine (8 cores), with no
other simulation running. ``signoff run`` ended in SIGNOFF OPEN: every failed item stands in
``signoff/pending``, and the project's tests passed (152). The run took 1824 s of wall time (30.4 minutes:
the spec group 1216 s, the faults group 583 s) and 149.1 core-minutes of CPU (146.9 user, 2.1 system),
within the 150 core-minutes of the budget by less than one core-minute, so a slower machine has no margin
(failure note on the CPU budget). The benches' own ngspice CPU: loop 3405 s over six runs (at most 680 s),
detector 1542 s over 24 runs that finished (at most 126 s), model 862 s over six (at most 200 s), spur
492 s over six, and the gm pump fault's six model reruns 872 s; every run stayed far inside its bench's cap
(45 minutes for the loop, 15 for the model, 10 for the detector and spur).

.. list-table:: Loop bench, CI run 3 (settling run with the behavioural ring, transistor check)
   :header-rows: 1

   * - Corner, ratio
     - Settling run length
     - Final error
     - Frequency error
     - Agreement
     - CPU
   * - tt_1v80_27C, 12
     - 2.50 us
     - -11.1 ps
     - 0.04 ppm
     - 11.1 %
     - 591 s
   * - tt_1v80_27C, 8
     - 2.75 us
     - -57.2 ps
     - 0.04 ppm
     - 13.0 %
     - 488 s
   * - ss_1v71_105C, 12
     - 3.00 us
     - +22.0 ps
     - 0.87 ppm
     - 38.8 %
     - 680 s
   * - ss_1v71_105C, 8
     - 3.00 us
     - -52.9 ps
     - -0.54 ppm
     - 38.7 %
     - 474 s
   * - ff_1v89_m40C, 12
     - 2.25 us
     - -13.7 ps
     - 0.02 ppm
     - 26.3 %
     - 652 s
   * - ff_1v89_m40C, 8
     - 1.75 us
     - -58.5 ps
     - 0.28 ppm
     - 33.4 %
     - 521 s

Every case read locked, with the transistor check's count and correction sign right.

Model bench, same run: bandwidth 1.21 (tt_1v80_27C, 8), 1.65 (tt, 12), 1.35 (ss_1v71_105C, 8), 1.54 (ss, 12),
5.62 (ff_1v89_m40C, 8) and 1.64 MHz (ff, 12); phase margin 52.7 to 57.2 degrees; jitter at ss_1v71_105C
16.2 ps (ratio 8) and 13.0 ps (ratio 12), estimated; relock 2760 ns (tt, 8), 1420 (tt, 12), 1900 (ss, 8), no
relock within the 50 us span (ss, 12), 900 (ff, 8) and 1600 ns (ff, 12). The bandwidth now uses the Kvco of
the lock point (tuning points 30 mV apart), which reads 1604 MHz/V at ff_1v89_m40C ratio 8 where the coarse
curve of CI run 1 read 1042 MHz/V.

Detector, spur and the other rows: static error without mismatch -69.4 to +24.4 ps; under mismatch at
tt_1v80_27C, ratio 8, the ten samples read -555.6 to +76.5 ps, seven of them within 100 ps and -555.6,
-167.6 and -121.7 ps outside, and at ratio 12 eight samples read -405.8 to +17.0 ps (-405.8, -153.2 and
-102.8 ps outside) while two found no zero; spur
-42.5 dBc at worst (ff_1v89_m40C, 12); power 6.91 mW; bands 213.5 to 1227.7 MHz with at least 62.5 %
overlap; divider 200 to 1000 MHz; PFD dead zone 0.28 to 0.38 ns; leakage onto vctrl -23.8 to +4.1 pA and
-23.8 pA at the fast-hot crossing; the logic bench 4 failed cases, cal_fail flagged, no unknown output after
reset.

Faults: the divider fault was caught by divider_high (0 MHz at every corner); the gm pump fault, now aimed at
phase_margin, was caught at ff_1v89_m40C ratio 8 (43.3 degrees, bandwidth 9.46 MHz); the logic fault still
stands pending, because logic_bench fails without it.

Attempts on the open rows
~~~~~~~~~~~~~~~~~~~~~~~~~

Best figures are CI run 3's. What was tried on each row that stays open:

- bandwidth (best: met at ratio 12, 1.21 to 5.62 MHz at ratio 8). 1: the gm pump's gain code widened to
  8:1 and a table from the model that centres each band's bandwidth (gain table run 1). 2: the table's
  curves taken every 0.1 V and the bench's Kvco read at the lock point (gain table run 2); the codes did not
  change, because band 7 at ratio 8 serves tt_1v80_27C and ff_1v89_m40C, whose Kvco differs about 4.8:1.
  3: the band-trimmed bias of the third flat-gain attempt, not merged (failure note on it).
- jitter (best 13.0 ps at ratio 12). No circuit change yet; the bias's flicker noise takes 12.7 ps.
- relock (best: four of six cases). 1: the nudge current sized for the unstable crossing (design review
  H4). ss_1v71_105C ratio 12 does not relock in 50 us and tt_1v80_27C ratio 8 takes 2.76 us.
- model_agreement (best 11.1 %). 1: the transistor check's count and sign corrected; 2: the settling run
  lengthened to 3 us; the ss and ff cases stay at 26 to 39 %.
- static_phase_error under mismatch (best: seven of ten samples within 100 ps at ratio 8). No circuit
  change yet; the gm pump's and lock detector's offsets set the spread.
- logic_bench (best 4 failed cases). 1: the parameters generated from the model (6 failures); 2: the FLL's
  pump gear (tt_1v80_27C ratio 8 and the ratio write pass); 3: the band-step stimulus derived from the
  tuning tables and pump headroom in the plant (the step now happens; the stepped band does not lock).

CI run 2
--------

``.ci/run`` on a clean clone of commit 031ea75, the first with the KLU solver, ended in SIGNOFF FAIL after
2124 s of wall time and 162.7 core-minutes of CPU, while development runs of the third bias attempt and of
the model bench ran beside it on the same cores (so both times are high). vctrl_leakage read -54157 pA at
ss_1v71_105C: with KLU the leakage bench's operating point failed every stepping method and ngspice's
transient fallback settled at a false point. The leakage bench keeps the sparse solver since (it reads
-23.8 pA again). Every other row read as in CI run 3, and the gm pump fault was caught there too.

CI run 1 of the lock detector and the two-run loop bench
--------------------------------------------------------

``.ci/run`` on a clean clone of commit d93fcb7 with an empty home folder, on this machine (8 cores).
``signoff run`` ended in SIGNOFF FAIL: the spec group passed 15 of 27 items, and lock_typical and
lock_corners, rows met before, failed under the stricter loop bench. The faults group failed too: the divider fault was caught,
but the logic and gm pump faults aim at rows (logic_bench, bandwidth) that fail without them, so they
could catch nothing. The run took 3370 s of wall time (56 minutes, of which the spec group 2052 s and the
faults group 1315 s) and 256 core-minutes of CPU (253 minutes user, 3 system), against the 30 minutes
that CI aims at and the 150 core-minutes of the CPU budget. The six loop benches took 541 to 873 s of CPU
each and the model bench 316 to 508 s each; the gm pump fault's six reruns of the model bench are most of
the faults group. The project's own tests did not run, because ``make test`` stops when ``signoff run``
fails; they pass on the same tree (151 tests).

.. list-table:: Loop bench, CI run 1 (settling run with the behavioural ring, transistor check)
   :header-rows: 1

   * - Corner, ratio
     - Settling run locked
     - Final error
     - Frequency error
     - Agreement
     - Check: count, sign
     - CPU
   * - tt_1v80_27C, 12
     - yes
     - -12.2 ps
     - 0.66 ppm
     - 8.1 %
     - one period counted 13, right
     - 776 s
   * - tt_1v80_27C, 8
     - no
     - -57.3 ps
     - -7.56 ppm
     - 10.8 %
     - 8 each, wrong
     - 609 s
   * - ss_1v71_105C, 12
     - no
     - 24.4 ps
     - 7.06 ppm
     - 38.9 %
     - one period off, right
     - 840 s
   * - ss_1v71_105C, 8
     - no
     - -53.8 ps
     - -3.60 ppm
     - 38.2 %
     - 8 each, right
     - 541 s
   * - ff_1v89_m40C, 12
     - yes
     - -13.6 ps
     - -0.14 ppm
     - 24.9 %
     - 12 each, right
     - 873 s
   * - ff_1v89_m40C, 8
     - yes
     - -58.4 ps
     - 0.01 ppm
     - 33.5 %
     - one period off, right
     - 815 s

Only ff_1v89_m40C ratio 12 read locked. Two faults of the
bench showed in these runs. The check counted the ring edges between two reference edges, which reads
N + 1 when the ring's start drift carries an edge across a reference edge, and it fitted a slope that the
pump's start-up pulse and the run's last period could turn over. It now counts between the ring edges
nearest the reference edges and compares the signs of the mean lag and the mean vctrl step after the first
two periods. The settling runs at ratio 8 and at ss_1v71_105C still drifted by 2 to 4 ps over the last
0.5 us after 2.2 us, so the settling run was lengthened to 3 us (CI run 3 ran the corrected bench). One development run of the corrected bench
(``signoff sim`` of the loop bench at tt_1v80_27C, ratio 8, on the working copy after commit d93fcb7) read
locked: settling run -57.0 ps and 0.02 ppm after 3 us, 10.8 % agreement, eight ring cycles in each checked
period and a mean vctrl step of -0.099 mV against a mean lag of -160 ps. The lock transients
``doc/plots/lock_400mhz.png`` and ``doc/plots/lock_600mhz.png`` are now the tt_1v80_27C settling runs of CI
run 3 at ratios 8 and 12.

.. list-table:: Model bench, CI run 1 (model, with the gain table's code)
   :header-rows: 1

   * - Corner, ratio
     - Bandwidth
     - Phase margin
     - Jitter (estimate)
     - Relock
   * - tt_1v80_27C, 12
     - 2.06 MHz
     - 58.8 degrees
     - not judged here
     - 1360 ns
   * - tt_1v80_27C, 8
     - 1.40 MHz
     - 55.1 degrees
     - not judged here
     - 2520 ns
   * - ss_1v71_105C, 12
     - 1.84 MHz
     - 57.7 degrees
     - 11.6 ps
     - none within 50 us
   * - ss_1v71_105C, 8
     - 1.27 MHz
     - 53.3 degrees
     - 17.0 ps
     - 1980 ns
   * - ff_1v89_m40C, 12
     - 1.99 MHz
     - 58.8 degrees
     - not judged here
     - 1320 ns
   * - ff_1v89_m40C, 8
     - 4.02 MHz
     - 58.4 degrees
     - not judged here
     - 1140 ns

The other rows of that run: bands 213.5 to 1227.7 MHz over corners with at least 62.5 % overlap; the
divider counts correctly over the whole tested 200 to 1000 MHz; power 6.91 mW at tt_1v80_27C, 600 MHz,
helper off; the PFD's dead zone 0.28 to 0.38 ns with the short start branch at every corner; leakage onto
vctrl -23.8 to 4.1 pA; static error without mismatch -72.9 to 24.4 ps; the spur -41.5 dBc at worst; under
mismatch at tt_1v80_27C the static error reached -560 to +76 ps and three samples at ratio 12 found no zero;
the logic bench failed 6 of its cases, flagged cal_fail and left no unknown output after reset.

Gain table run 3
----------------

``make gain-table`` on commit c2c631a (the first resized drawn ring, before the well tap under the PMOS
pair) ran the model bench with its design inputs at every corner and ratio on the extracted ring. Two cases
failed and were rerun, with the same command narrowed to their corner and ratio, after two bench fixes
(commit 7a49f29): at ss_1v71_105C ratio 12 the kick transient ended too soon after its last kick, and at
ff_1v89_m40C ratio 8 the droop run stopped with a time step too small at a current tolerance of 1 fA
(now 10 fA). ``python3 -m pll.model.table`` then read the six cases and wrote the table of commit
4deb215: ratio 8 codes 3, 3, 3, 3, 3, 3, 0, 0 and ratio 12 codes 2, 2, 1, 1, 1, 1, 0, 0. The faster ring
puts 400 MHz at ff_1v89_m40C low in band 7 (lock near 0.61 V, where Kvco/f is about 2.7 /V), so code 0
gives 9.33 MHz and 43.8 degrees there, and the FLL never goes quiet in band 7 at tt_1v80_27C and
ff_1v89_m40C ratio 8 and at ff_1v89_m40C ratio 12 in the model. The model runs took 483 to 766 s of CPU
each, on the extracted ring before its fingers were merged.

Gain table run 2
----------------

``PLL_MODEL_DESIGN_INPUTS=1 signoff sim signoff/pll.toml model`` (the first step of ``make gain-table``)
ran at every corner and ratio on the circuits of commit 6650e4f with the tuning curves taken every 0.1 V
(commit 866a6db), and ``python3 -m pll.model.table`` wrote ``rtl/gain_table.sv``,
``pll/model/gain_table.json`` and ``tests/logic/params/``. The codes did not change (ratio 8:
5, 5, 5, 5, 5, 5, 0, 0; ratio 12: 7, 7, 7, 1, 1, 1, 2, 2); the FLL timeout became 538 cycles (534 before)
and the relock timeout 270 (198), because tt_1v80_27C ratio 8 now relocks in 2700 ns at worst. The FLL
never goes quiet in band 7 at ratio 8 at tt_1v80_27C and ff_1v89_m40C in the model, whose FLL has no gear;
the table's timeout covers the other four cases. Those runs took 338 to 468 s of CPU each. At ss_1v71_105C
the ring did not start within 40 ns in bands 0 and 1 at vctrl 0.6 V, and those two points were left out of
the curves.

The phase-noise plot ``doc/plots/phase_noise_ss_600mhz.png`` comes from the ss_1v71_105C ratio 12 parameters
of that run (``python3 benches/plot_noise.py``): 13.04 ps in all, of which the bias 12.73 ps, the ring
2.72 ps and the detector 0.83 ps, with the ring alone at -106.0 dBc/Hz at 1 MHz. The figure rose from
11.85 ps because the loop's Kvco is now read at the lock point (65 MHz/V there against 79 MHz/V from the
coarser curve), which narrows the loop against the bias's flicker noise.

Gain table run 1
----------------

``make gain-table`` ran the model bench at every corner and ratio on the circuits of commit d93fcb7 (the
ss_1v71_105C ratio 12, tt_1v80_27C ratio 8 and both ff_1v89_m40C runs were repeated by the same command
script after fixes to the bench's search and to the model's handling of a lock detector window that misses
the lock point). ``python3 -m pll.model.table`` then wrote ``rtl/gain_table.sv``,
``pll/model/gain_table.json`` and ``tests/logic/params/``. The phase-noise plot of that time came from the
ss_1v71_105C ratio 12 parameters of that run
(``python3 benches/plot_noise.py``): 11.85 ps in all, of which the bias 11.55 ps, the ring 2.46 ps and the
detector 0.92 ps, with the ring alone at -106.0 dBc/Hz at 1 MHz against the plan's -98.5 dBc/Hz. The bias's
noise takes more than the whole ring and bias share, so the model's recomputed ring target has no finite
value there.

The tuning curves ``doc/plots/ring_bands.png`` come from ``make plots`` (the ring bench at the three
corners) on the circuits of commit d93fcb7. They show the flat top of every band above about 0.85 V, which
is the Kvco spread of design review D2.

Attempts on the flat tuning gain
--------------------------------

Design review D2 asks for Kvco/f within 1.3:1 over the lock region. Attempt 1 replaced the control pair with
a degenerated lvt pfet pair: 2:1 at tt_1v80_27C, and the slow corner's code 0 spanned only 1.16:1 with its top
at 678 MHz. Attempt 2 tried 40 variants of a gate-input stage with a source resistor: the flattest reached
1.12 to 1.19 at tt and ff, but no code reached 600 MHz in the lock region at ss_1v71_105C. Both are in the
failure notes on the bias, and the bias was kept as it was.

Earlier record: the first transistor loop
-----------------------------------------

Loop bench CPU time
~~~~~~~~~~~~~~~~~~~

The loop bench's CPU time was measured on its first working runs, before any tuning of the loop. The
2 us closed-loop run of the core (about 450 devices, trap, 50 steps a ring cycle) took 844 s of CPU at
ratio 12 and 629 s at ratio 8 at tt_1v80_27C. The frequency search and the detector's charge
measurements add 8 to 13 shorter runs of 20 to 130 s each. In the CI run below the closed-loop run took
8 to 20 minutes of CPU a corner and ratio, below the 30 minutes that the specification allows for a
transistor run, so the loop bench runs the whole transistor core at every corner and the two-run method
is not used. With its search the whole bench took 13 to 21 minutes of CPU at tt_1v80_27C and
ss_1v71_105C, and 34 and 37 minutes at ff_1v89_m40C, where the frequency search needs more runs on the
ring's steep tuning curve.

``signoff run`` runs every corner and ratio at once on separate cores, eight at a time, so the six loop
runs set the wall time. The whole CI run took 42 minutes on eight cores, over the 30 minutes that CI
aims at.

Development runs of the closed loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs used ``signoff sim`` on a copy of the project with the final blocks, before the bench placed
its step against the reference pin. Their steps are larger than 80 ps for that reason, and the charge gains
are read off-centre. They show the loop's behaviour and are not the record.

.. list-table::
   :header-rows: 1

   * - Corner, ratio
     - Band, vctrl
     - Step
     - Settling to 20 ps
     - Final error
     - Frequency error
     - CPU (loop run / whole bench)
   * - tt_1v80_27C, 12
     - 3, 0.7601 V
     - 131 ps
     - 381 ns
     - -8.3 ps
     - -0.8 ppm
     - 808 s / 1424 s
   * - tt_1v80_27C, 8
     - 7, 0.7457 V
     - 108 ps
     - 101 ns
     - -43.0 ps
     - -0.3 ppm
     - 638 s / 1143 s

Sign-off runs
~~~~~~~~~~~~~

The CI run is ``make test`` on a clean clone of commit 1ba0f81, with an empty home folder. Its loop
figures are below, each from the loop bench at one corner and ratio (schematic, 80 ps step, 2 us).

.. list-table::
   :header-rows: 1

   * - Corner, ratio
     - Band, vctrl
     - Step
     - Settling to 20 ps
     - Final error
     - Spread in the last 0.5 us
     - Frequency error
     - Charge gain
     - CPU (loop run / whole bench)
   * - tt_1v80_27C, 12
     - 3, 0.7601 V
     - 81.3 ps
     - 121 ns
     - -8.3 ps
     - 0.1 ps
     - -0.8 ppm
     - 0.091 fC/ps
     - 706 s / 1255 s
   * - tt_1v80_27C, 8
     - 7, 0.7457 V
     - 81.7 ps
     - 101 ns
     - -43.0 ps
     - 0.1 ps
     - -0.4 ppm
     - 0.093 fC/ps
     - 542 s / 988 s
   * - ss_1v71_105C, 12
     - 1, 0.7514 V
     - 85.2 ps
     - 820 ns
     - 0.4 ps
     - 2.3 ps
     - -9.2 ppm
     - 0.046 fC/ps
     - 639 s / 1083 s
   * - ss_1v71_105C, 8
     - 4, 0.7731 V
     - 78.2 ps
     - 201 ns
     - -44.5 ps
     - 0.6 ps
     - -2.3 ppm
     - 0.053 fC/ps
     - 462 s / 786 s
   * - ff_1v89_m40C, 12
     - 6, 0.8072 V
     - 75.9 ps
     - 101 ns
     - -4.5 ps
     - 1.1 ps
     - -0.5 ppm
     - 0.125 fC/ps
     - 1210 s / 2050 s
   * - ff_1v89_m40C, 8
     - 7, 0.6520 V
     - 82.1 ps
     - 101 ns
     - -33.3 ps
     - 7.7 ps
     - +25.2 ppm
     - 0.157 fC/ps
     - 1170 s / 2232 s

The charge gain is the detector's, measured by the bench at 40 ps either side of the lock point with
vctrl held. It spreads by 3.4 times over corners and ratios, and the ring's gain at the lock point spreads
further, so the loop's bandwidth is not yet held to the specification's range. The model's rows will
judge it.

The other rows of the same run, from the ring, divider and power benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27C
     - ss_1v71_105C
     - ff_1v89_m40C
   * - f_low_mhz (band 7 at 0.5 V)
     - 234.2
     - 213.8
     - 243.0
   * - f_high_mhz (band 0 at 1.2 V)
     - 993.4
     - 751.5
     - 1284.9
   * - overlap_pct
     - 78.9
     - 57.8
     - 89.0
   * - kvco_code3_mhz_per_v (0.8 to 0.9 V)
     - 252
     - 124
     - 464
   * - f_min_mhz, f_max_mhz (divider)
     - 200, 1000
     - 200, 1000
     - 200, 1000
   * - power_mw (600 MHz, FLL pump off)
     - 6.63
     - not run
     - not run

The planted divider fault (the divide-by-3 feedback taken from the first flip-flop) made divider_high
fail at every corner in its own run of 90 s (f_max_mhz 0), which is what the faults check asks.

In that run lock_corners was still on the pending list and was met at every corner, so the run ended
in a failure for a pending row under which nothing failed. The row was then removed, and the final CI run
is the one that the landing of this commit makes.
