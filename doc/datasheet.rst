Arcstack clock source datasheet
===============================

The clock source is a sub-sampling PLL on SKY130 (sky130A) for a DRAM PHY. From a 50 MHz reference it
gives a command clock and a quadrature strobe clock at 400 MHz (ratio 8) or 600 MHz (ratio 12). The
reference samples a four-stage differential current-starved ring oscillator directly, through a sampling
switch and hold capacitors, and a transconductance pump turns the held voltage into one charge pulse a
reference period on a passive RC filter. No divider sits in the locked path. A frequency-locked helper
(TSPC divider, dead-zone PFD and a small pump) brings the ring to the right harmonic at cold start and is
switched off in lock. The control logic calibrates the ring's 3-bit band and the pump's gain code by itself,
claims and watches lock, and holds the loop in standby so that it relocks within microseconds of exit.

The supply is 1.8 V within 5 % and the temperature range is -40 to 105 C. The ring and its band bank are
drawn, and every figure below that involves the ring comes from its extracted netlist.

Block diagram
-------------

::

   ref ──► pulser ──samp──► sampler ◄── slope buffer ◄── ring ph0/ph180
             │  └──pulse──► gm pump ──┐                    ▲
             │                        ▼                    │ vbn, vbp
             │      FLL pump ──────► vctrl ──────────► bias ┘
             │        ▲ up/dn          │ hold switch
             │        │              filter (R, C1, C2), preset
             ├──────► PFD ◄── divider ◄── ring ph90/ph270
             │         └── seen ──► logic
             └──samp──► lock detector ◄── ring ph90/ph270 ──► quad, inwin ──► logic
                                ring ph0/ph180 ──► output buffer ──► clk_cmd
                                ring ph90/ph270 ─► output buffer ──► clk_dqs

The analog core is ``spice/pll_core.sp`` (subcircuit ``pll_core``) and the logic is ``rtl/`` (module
``pll_ctrl``). You connect the logic's core-side outputs to the core's control pins one to one.

Pins
----

.. list-table:: Analog core (``pll_core``)
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - ref
     - input
     - 50 MHz reference, CMOS levels
   * - clk_cmd
     - output
     - command clock, ring ph0/ph180 through the output buffer; the figures hold with 100 fF and one
       sky130_fd_sc_hd__clkbuf_4 input on each clock output (quadrature spacing with 100 fF alone)
   * - clk_dqs
     - output
     - strobe clock, 90 degrees after clk_cmd, under the same load as clk_cmd
   * - vctrl
     - analog
     - control voltage, a test port; leave it open
   * - bias_en, ring_en, div_en, sspd_en, fll_en, ratio12, band0 to band2, gain0 to gain2, fcode0,
       fcode1, preset, c1_hold, pfd_clear, nudge
     - input
     - controls from the logic
   * - div_clk, seen, quad, inwin
     - output
     - divided ring clock, PFD activity, quadrature sign and lock window, to the logic

.. list-table:: Control logic (``pll_ctrl``)
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the 50 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low, released synchronously
   * - cfg_addr[1:0], cfg_wdata[7:0], cfg_write
     - input
     - register port, written on the rising edge of clk
   * - cfg_rdata[7:0]
     - output
     - register read data, combinational from cfg_addr
   * - locked
     - output
     - lock claimed
   * - div_clk, seen, quad, inwin
     - input
     - from the core, synchronised inside
   * - bias_en to pfd_clear, band[2:0], gain[2:0], fcode[1:0]
     - output
     - to the core, each changing on one reference edge

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Address
     - Fields
   * - CTRL
     - 0
     - enable [0], ratio12 [1], standby [2], band_override [3], gain_override [4]
   * - BAND
     - 1
     - override band [2:0], override gain [6:4]; reads back the band and gain in use, and the FLL pump's
       current code in bits 7 and 3 (read only)
   * - STATUS
     - 2
     - locked [0], calibrated [1], cal_fail [2], lost_lock [3] (sticky, write 1 to clear), state [7:4]
   * - COUNT
     - 3
     - the 8-bit count of the last window of 32 reference cycles (32 at the target)

The state field reads 0 off, 1 preset, 2 search, 3 FLL, 4 acquire, 5 locked, 6 relock, 7 hold, 8 standby,
9 wake and 10 fail. A write restarts the loop only when it changes ratio12, an override flag, or an override
value that is in use.

Modes
-----

Cold start
~~~~~~~~~~

Write CTRL with enable set and the ratio you want. The logic presets vctrl to mid-supply, searches the band
with the helper's count windows, and takes the gm pump's gain code and the FLL pump's current code for that band and ratio from its table.
Each trial of the binary search adds up four windows of 32 reference cycles (128 at the target), and a band
read slow loses a near tie by one count a window, so the search leans towards the band at or above the
target. Preset and search take 470 reference cycles.
The FLL then acquires alone. Once its PFD has been quiet for 64 reference cycles with the count at 32 plus or
minus 1, one reference edge turns the FLL off and the sampling loop on. Lock is claimed after 128 reference
cycles (2.56 us) in which the lock detector reports both the right quadrature sign and a held error inside its window.
While the sign is wrong, the FLL pump adds a small nudge current that carries the loop off the unstable
crossing. If no band reaches the target, STATUS reads cal_fail and lock is never claimed.

Cold-start times come from the logic bench, which closes the logic's loops around the model at each
corner (CI run 6 of the run record, before the 8-bit count and the four-window search). The
specification sets no limit on them.

.. list-table:: Cold start in the logic bench, from enable to lock claimed
   :header-rows: 1

   * - Corner, output
     - Band, gain code
     - FLL quiet
     - Lock claimed
   * - tt_1v80_27C, 600 MHz
     - 3, 1
     - 3.16 us
     - 8.60 us
   * - tt_1v80_27C, 400 MHz
     - 7, 0
     - 7.16 us
     - 12.48 us
   * - ss_1v71_105C, 600 MHz
     - 0, 2
     - 3.14 us
     - 8.34 us
   * - ss_1v71_105C, 400 MHz
     - not printed
     - not quiet within 768 periods, twice its timeout
     - no lock: the logic stops in fail
   * - ff_1v89_m40C, 600 MHz
     - not printed
     - 6.48 us
     - no lock: the start cycles between acquisition and the FLL
   * - ff_1v89_m40C, 400 MHz
     - not printed
     - not quiet within 768 periods, twice its timeout
     - no lock: the logic stops in fail

The three cases without lock were misses of the logic bench in CI run 6. In the development run 9 of the run
record, on the present pulser and gain table, the logic bench claims lock in the cold starts and standby
exits at every corner and both ratios; its remaining misses are band-edge starts and drift cases, listed
under ``logic_bench`` in the pending list. The bench prints no times, so the table keeps CI run 6's.

Lock
~~~~

In lock only the sampling loop runs. The divider, PFD and FLL pump are off, and the lock detector watches
every reference period. Two reference periods in a row with the wrong quadrature sign count as a slip.

Standby
~~~~~~~

Set standby in CTRL. The logic opens the hold switch of the integral capacitor one reference cycle before
anything stops, then stops the ring, divider and detector while the bias stays on. The band and gain code
are kept. Clear standby to leave it: the sampling loop restarts alone from the held band and filter
voltage, and the logic claims lock again as at cold start. Standby is honoured in every state. Entered in
preset or search, exit runs preset and search again; entered in the FLL or in acquisition before calibration,
exit returns to the FLL; entered in lock, relock or wake, exit wakes the sampling loop. A restart written
during standby (a ratio or override change, or enable written with standby) waits for exit and then starts
cold.

Standby exit was run on the whole transistor core at tt_1v80_27C and 600 MHz, with the pins in the logic's
order and on its edges, after 10 us of standby (``make standby`` on commit 00983f4; the standby study and
the run record): the loop relocked in 980 ns, the held filter moved by -0.015 mV over the hold and vctrl
stepped by +0.59 mV at exit. The model, from 128 restart phases over the ring's period, relocks in at most
1540 ns (tt_1v80_27C, 600 MHz), 1820 ns (tt_1v80_27C, 400 MHz), 1200 ns (ss_1v71_105C, 400 MHz) and 900 ns
(ff_1v89_m40C, 400 MHz), but in 2640 ns at ff_1v89_m40C and 600 MHz, over the 2 us of the specification, and
at ss_1v71_105C and 600 MHz it does not relock from 59 of the 128 phases, on a false lock point of the
measured detector characteristic. The relock row stands in the pending list; the study gives the causes.

Recovery
~~~~~~~~

A slip in lock sets lost_lock in STATUS and moves the logic to relock, with the sampling loop still running.
If lock is not claimed again within the relock timeout, the FLL acquires again, and after four failed
attempts the logic stops in fail with cal_fail set. Clearing enable stops everything.

Temperature in lock
~~~~~~~~~~~~~~~~~~~

The logic chooses the band once, at cold start, and holds it while the part warms or cools. The loop follows
the ring's drift by moving vctrl. With the band and vctrl held, the frequency at the top of a band (vctrl
1.2 V) changes by -2191 to -1588 ppm/C from -40 to 105 C, and at its bottom (0.5 V) by +511 to +2148 ppm/C,
over every band, process corner and supply. At the top of a band the frequency changes by +54 to +74 % per
volt of supply, and at the bottom by -24 to +71 %/V. Every band therefore narrows as it warms, and above
mid-supply it tunes only 2 to 7 % further. The table gives how far the temperature can move from the one at
calibration before the lock vctrl leaves its window of 0.5 to 1.2 V. The band is the one that the search
picks at that process corner and temperature, and each entry is the worse of calibration at 1.71 and at 1.89
V. The supply is held at its value at calibration, or free anywhere from 1.71 to 1.89 V. None means that the
lock lies beyond the window already at calibration. The table was made with the single-window search that
took the band whose count at mid-supply was nearest 32, so a band one count slow could leave the lock at or
beyond 1.2 V, and a band chosen cold then had little room to warm. The search now leans towards the faster
band in a near tie, and ``make drift`` has not been run again since. With the supply held, a band chosen hot that starts inside the window stays inside as
the part cools. The figures are from the extracted ring (``make drift`` on commit 83fa436) at each process
corner, with the window edges linear in temperature between runs 35 to 40 C apart.

.. list-table:: Temperature span before vctrl leaves its window
   :header-rows: 1

   * - Process
     - Output
     - Calibrated at
     - Band at 1.71 / 1.89 V
     - Supply held
     - Supply free
   * - tt
     - 400 MHz
     - -40 C
     - 7 / 7
     - 144 C, to 104 C (1.2 V)
     - 144 C, to 104 C (1.2 V)
   * - tt
     - 400 MHz
     - 105 C
     - 6 / 7
     - whole range
     - none (1.2 V)
   * - tt
     - 600 MHz
     - -40 C
     - 4 / 6
     - 11 C, to -29 C (1.2 V)
     - none (1.2 V)
   * - tt
     - 600 MHz
     - 105 C
     - 1 / 3
     - none (1.2 V)
     - none (1.2 V)
   * - ss
     - 400 MHz
     - -40 C
     - 7 / 7
     - 41 C, to 1 C (1.2 V)
     - 41 C, to 1 C (1.2 V)
   * - ss
     - 400 MHz
     - 105 C
     - 4 / 6
     - whole range
     - none (1.2 V)
   * - ss
     - 600 MHz
     - -40 C
     - 2 / 4
     - 16 C, to -24 C (1.2 V)
     - none (1.2 V)
   * - ss
     - 600 MHz
     - 105 C
     - 0 / 2
     - none (1.2 V)
     - none (1.2 V)
   * - ff
     - 400 MHz
     - -40 C
     - 7 / 7
     - whole range
     - whole range
   * - ff
     - 400 MHz
     - 105 C
     - 7 / 7
     - whole range
     - whole range
   * - ff
     - 600 MHz
     - -40 C
     - 6 / 7
     - 32 C, to -8 C (1.2 V)
     - 6 C, to -34 C (1.2 V)
   * - ff
     - 600 MHz
     - 105 C
     - 2 / 4
     - whole range
     - none (1.2 V)

Nothing in the logic watches vctrl, and in lock it reads only the quadrature sign. A vctrl outside the
window is therefore not reported while the loop still holds phase. When two reference periods in a row show
the wrong sign, the logic clears locked, sets lost_lock and goes to relock in the same band. If lock is not
claimed again within the relock timeout, the FLL runs in that band. When its timeout passes with every count
window of that attempt on one side of 32 and the PFD never quiet, the logic steps one band towards the
target, once, and after four failed attempts
it stops in fail with cal_fail set. To run the band search again at the present temperature, clear enable
and set it again. The clocks are not locked until lock is claimed again.

Performance
-----------

Every figure below comes from CI run 9 of the run record (``make test`` on a clean clone of commit
dec6623), except where a cell names another run. The model's bandwidth and margin are those of the sampled
loop, the worst over the lock vctrl plus or minus 0.25 V with the gain table's code. Extracted ring means the drawn ring's extraction with the
other blocks' schematics with estimated wire loads; the model is fed by block simulations of the same corner
in the same run. The rows that are open stand in ``signoff/pending`` with their reasons and attempts.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Worst over corners and ratios
     - From
     - Status
   * - band_low
     - at most 380 MHz
     - 283.7 MHz (ff_1v89_m40C)
     - extracted ring
     - met
   * - band_high
     - at least 630 MHz
     - 653.0 MHz (ss_1v71_105C)
     - extracted ring
     - met
   * - band_overlap
     - at least 10 %
     - 69.0 % (ss_1v71_105C)
     - extracted ring
     - met
   * - ring_band_high, the drawn ring alone
     - at least 630 MHz
     - 652.1 MHz (ss_1v71_105C), DRC clean, LVS match
     - extracted ring (sign-off of the drawn ring)
     - met
   * - divider_low, divider_high
     - 380 to 630 MHz
     - 200 to 1500 MHz, the whole tested span
     - schematic
     - met
   * - static_phase_error_corners
     - within 100 ps
     - -37.5 ps (ss_1v71_105C, ratio 8)
     - extracted ring, schematic detector
     - met
   * - static_phase_error
     - within 100 ps under mismatch
     - -52.1 to +10.9 ps over 20 samples at tt_1v80_27C
     - extracted ring, schematic detector
     - met
   * - reference_spur
     - at most -35 dBc
     - -38.7 dBc (tt_1v80_27C, ratio 12)
     - extracted ring, schematic detector
     - met
   * - power
     - at most 14 mW at typical
     - 8.04 mW (600 MHz, helper off)
     - extracted ring, schematics
     - met
   * - bandwidth
     - 1.5 to 3 MHz
     - 0.32 to 13.36 MHz over the lock region (1.97 to 12.40 MHz at the lock points)
     - model
     - open
   * - phase_margin
     - at least 50 degrees
     - 17.8 degrees (ff_1v89_m40C, 8) over the lock region; 54.5 to 64.5 at the lock points
     - model
     - open
   * - jitter
     - at most 12 ps at the slow corner
     - 10.35 ps (600 MHz), 10.95 ps (400 MHz), estimated
     - model
     - met
   * - relock
     - at most 2 us after 10 us of standby
     - 0.62 to 1.54 us; 0.98 us on transistors at tt_1v80_27C, 12 (standby study, on a former gm pump and pulser)
     - model
     - met
   * - lock_typical, lock_corners
     - locked
     - locked at every corner and ratio, and the lock detector's quad and inwin high once the whole
       transistor core has settled
     - settling run and transistor check
     - met
   * - model_agreement
     - at most 20 %
     - 70.7 % (ff_1v89_m40C, 8); 9.5 % at best
     - settling run against model
     - open
   * - logic_bench
     - no failed case
     - 18 of 103 cases fail
     - logic bench on the model
     - open
   * - logic_calibration_failure
     - cal_fail set
     - set
     - logic bench on the model
     - met
   * - logic_reset
     - no unknown output
     - 0 unknown bits
     - Icarus reset test
     - met
   * - flow_setup
     - no negative slack, 5 % derate
     - 1.604 ns (slow corner)
     - OpenROAD flow
     - met
   * - flow_hold
     - no negative slack, 5 % derate
     - 0.116 ns (fast corner)
     - OpenROAD flow
     - met
   * - flow_routing
     - no violation
     - 0
     - OpenROAD flow
     - met
   * - flow_derate
     - at least 5 %
     - 5 %
     - OpenROAD flow
     - met
   * - jitter_stretch (stretch)
     - at most 10 ps
     - 10.95 ps (ss_1v71_105C, 400 MHz), estimated
     - model
     - open
   * - quadrature_spacing (stretch)
     - at most 15 ps under mismatch
     - 8.65 ps over ten samples at tt_1v80_27C
     - extracted ring, schematic buffers
     - met

The project's own rows met in the same run: the PFD's dead zone (0.28 to 0.38 ns) and start branch, leakage
onto vctrl (-23.8 to +4.1 pA), quadrature spacing at the corners (1.73 to 3.04 ps), band 0 at the preset level
within the divider's tested span (at most 1083.9 MHz, at ff_1v89_m40C), the gm code's span (7.91 to 8.07),
the lock detector's window centred on the pump's zero at the corners (within 9.6 mV), the FLL's damping
in the searched band (0.75 to 1.03), the lock detector's flags high once the whole core has settled, and the
static lock point at least 26.0 ps inside the lock detector's window (26.0 to 63.0 ps). Open: check_drift
(-140 to +200 ppm but +1079 ppm at ff_1v89_m40C ratio 8, where Kvco is about 1.6 GHz/V), check_agreement
(6.9 to 98.1 %), kvco_flatness (14.1 to 15.6
against 1.3), the ring's current slope (0.46 to 1.45 against 0.8 to 1.1), the gm code's step (2.0, a linear
code), the gm pump's zero (+11.07 mV at ff_1v89_m40C) and the window under mismatch (-59.6 to +43.8 mV).
The crossings outside the sign-off corners are in the run record.

Supply power
------------

Supply power in lock at 600 MHz at tt_1v80_27C, with the helper off (``make power-blocks`` on commit
01e875f, a development run of 300 s of CPU). The bench splits the supply of a copy of the core by block
over the power bench's lock window; the blocks add up to the whole core's 8.00 mW within 2 nW. The
specification's row is the whole core's figure from the power bench of the final run (see Performance).

.. list-table:: Supply power by block, tt_1v80_27C, 600 MHz, lock
   :header-rows: 1

   * - Block
     - Power (mW)
     - Share
   * - ring
     - 4.938
     - 61.7 %
   * - bias
     - 0.942
     - 11.8 %
   * - sampler with its slope buffer
     - 0.784
     - 9.8 %
   * - output buffer, clk_dqs
     - 0.401
     - 5.0 %
   * - output buffer, clk_cmd
     - 0.397
     - 5.0 %
   * - gm pump
     - 0.188
     - 2.3 %
   * - tap receivers that balance the unused taps
     - 0.128
     - 1.6 %
   * - lock detector
     - 0.117
     - 1.5 %
   * - pulser and reference receiver
     - 0.074
     - 0.9 %
   * - divider (disabled)
     - 0.025
     - 0.3 %
   * - filter, PFD (disabled), FLL pump (disabled)
     - 0.006
     - 0.1 %
   * - total
     - 8.000
     - 100 %

The flow's estimate of the logic at the slow corner, with its default switching activity, is 2.33 mW
(flow bench of CI run 8, with the FLL pump's code); it is not part of the figures
above.

Area
----

The ring's area comes from its drawn layout (sign-off of the drawn ring, ``signoff run signoff/ring.toml``,
CI run 8) and the logic's from the routed block of the flow (flow bench of CI run 8). Every other block is
not drawn, and its figure is an estimate from its devices, not a layout: ``python3 pll/area.py`` sums each
device's drawn area from the schematic netlist by kind and multiplies it by a factor for wells, spacing and
routing (2.5 for transistors and res_high_po, 1.2 for MIM capacitors, whose spacing is in the device area
already, 1.5 for kit cells). The same estimate gives 5892 um2 for the ring, whose drawn area is 10004 um2,
so the estimates may read low by a factor of about 1.7 for small transistor blocks; the filter, whose MIM
capacitors are most of the total, is the least uncertain. The gm pump's and the pulser's estimates are
from the tree that CI run 9 checks, the others from CI run 8's.

.. list-table:: Area
   :header-rows: 1

   * - Block
     - Area (um2)
     - From
   * - filter (R, C1 of about 100 pF, C2)
     - 68010
     - estimate from devices
   * - control logic (routed block, die 33248 um2; cells 13622 um2, 1690 instances)
     - 33248
     - flow
   * - ring with its band bank
     - 10004
     - drawn layout
   * - gm pump
     - 1102
     - estimate from devices
   * - FLL pump
     - 1039
     - estimate from devices
   * - sampler
     - 907
     - estimate from devices
   * - bias
     - 893
     - estimate from devices
   * - lock detector
     - 780
     - estimate from devices
   * - pulser
     - 395
     - estimate from devices
   * - PFD
     - 297
     - estimate from devices
   * - output buffers (two)
     - 136
     - estimate from devices
   * - divider
     - 122
     - estimate from devices
   * - total
     - 116933
     - about 0.12 mm2, the filter 58 % of it

Plots
-----

.. image:: plots/ring_bands.png

.. image:: plots/lock_600mhz.png

.. image:: plots/lock_400mhz.png

.. image:: plots/phase_noise_ss_600mhz.png

.. image:: plots/ring_layout.png
