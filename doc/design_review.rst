Design review
=============

The plan was reviewed by readers who had only the requirements and the plan, and who worked concrete
cases through it. A second reading of the plan added cases S1 to S4. Each row gives the failing case,
its severity, the fix or the reason for none, and the test or run that covers it. Where no run covers a
case yet, the row says so and names the part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop-gain spreads of the first plan multiplied to 0.23 to 3.75 of nominal, giving 0.4 to 6.8 MHz
       and 34 degrees of margin, and ratio 8 gave 1.2 MHz with nominal devices.
     - serious
     - The slope buffer fixes the sampled slope, so K_sspd times Kvco does not depend on band or ratio.
       gm and R come from the same res_high_po, and the pulse delay shares the slope buffer's bias
       structure. The model carries the sampling lag.
     - The model bench's bandwidth and phase_margin rows at every corner and both ratios, from the
       sampled loop over the lock region (pending, case V7), and the gm pump fault, which moves the
       margin row but cannot be caught until that row is met.
   * - R2
     - A count of 32 plus or minus 1 is too coarse for the handoff and the lock flag. An FLL still
       20 MHz off handed off and slipped while locked was asserted.
     - serious
     - Handoff and lock come from a quiet PFD (no pulse past the dead zone for 64 cycles), caught by
       the pfd's seen latch. The count serves only the band search and the wrong-harmonic check.
     - The pfd schematic holds the dead-zone discriminators and the seen latch, and the logic bench
       runs cold starts from every band edge, an FLL still slewing and a slip in lock, with a
       false-lock check of 2 ppm (misses listed in pending).
   * - R3
     - A ring at -90 dBc/Hz at 1 MHz gave 12.6 to 13.8 ps from the ring alone.
     - serious
     - Ring target -96 dBc/Hz at 600 MHz and -99.5 dBc/Hz at 400 MHz at the slow corner, twice the
       minimum length in the ring and light starving.
     - The jitter row of the model bench at ss_1v71_105C, with the ring's impulse sensitivity and
       device noise, the bias's noise and the detector's sources (pending with its figure).
   * - R4
     - A charge gain of 0.046 fC/ps needed 109 ps of standing error for the allowed injection.
     - serious
     - Charge gain 0.092 fC/ps and net charge within 1 fC a period, hot leakage included.
     - Partly covered. The loop bench measures the charge gain of the transistor detector at its
       corner (charge_gain_fc_per_ps). The static_phase_error rows need the detector bench, not built
       yet.
   * - R5
     - A pure V-to-I bias gives Kvco/f of 2.9 /V, several times the budget.
     - serious
     - Constant-gm reference for about 85 % of the ring current, a degenerated pair for the rest.
     - The ring bench prints the Kvco of every band at each corner beside the band rows.
   * - R6
     - After standby exit the frequency error could exceed the sampling loop's capture range.
     - serious
     - Bias stays on in standby, the hold switch isolates C1 and C2 together, the FLL runs with the
       sampling loop after exit, and the exit controls change on one retimed edge.
     - Partly covered. The filter schematic holds the hold switch, and the ring holds a known state
       while disabled. The transistor standby-exit run at tt_1v80_27C ratio 12 relocks in 980 ns, and the
       model's relock row and the standby study's 128 restart phases fail at ss_1v71_105C and
       ff_1v89_m40C ratio 12 (standby study; pending relock row).
   * - R7
     - Relock from the unstable crossing had no bound.
     - moderate
     - The restart phase is set by the retimed edge and the known start state, and the model sweeps
       the start phase over a full period.
     - The relock row, the worst over a full period of restart phase and the droop range, and the
       standby study over 128 restart phases (pending relock row).
   * - R8
     - A ratio write while locked never returned to band search and set cal_fail after 41 us.
     - moderate
     - A ratio or override write restarts from preset and band search, a quiet-FLL timeout steps the
       band once, and the lock monitor is masked across standby.
     - The logic bench's ratio write in lock and band-step cases.
   * - R9
     - The largest binary bank step left 568 to 595 MHz unreachable at the slow corner.
     - moderate
     - Each band spans at least 1.3:1, adjacent codes step by at most 1.2, and the bank ratio is at
       least 2.
     - The ring bench's band_overlap row at every corner, on the extracted ring (69.0 % at worst, at
       ss_1v71_105C, in CI run 4; step between adjacent codes at most 1.12 there).
   * - R10
     - The loop run was estimated too short, and 50 steps a cycle may be optimistic.
     - moderate
     - The step is 80 ps inside the linear range, the run is 2 us, and its CPU time is measured first.
     - The loop bench prints cpu_s, and the CPU times are recorded in the runs record.
   * - S1
     - On standby exit the divider restarts at an undefined phase. At ratio 12 its first edge can fall
       8 ns from the reference, the FLL drags the ring past several lock points, and relock takes
       about 2.8 us.
     - serious
     - fll_en stays low after exit until the sampling loop has settled, and the divider is released
       from its reset on a reference edge that centres its output in the dead zone. The model takes the
       divider's restart phase.
     - The logic bench's standby exits at both ratios and three corners, the relock row, and the
       transistor standby exit at tt_1v80_27C ratio 12 (standby study).
   * - S2
     - The band chosen at cold start can leave lock at 1.15 V, 2 % of frequency from the window's
       edge, and temperature drift then walks vctrl out of the window.
     - serious
     - A limit on ring drift at a fixed band over temperature and supply, band span and steps sized to
       keep vctrl inside the window after that drift, and a band search that centres vctrl.
     - Partly covered. The drift bench (``make drift``, run record) measures the extracted ring at a
       fixed band and vctrl over -40 to 105 C and 1.71 to 1.89 V, and confirms the fault: a band chosen
       at -40 C keeps vctrl inside its window for only 11 to 41 C of warming at tt and ss, and a band
       chosen at 105 C and 1.89 V for 600 MHz already locks beyond 1.2 V. The band search that centres
       vctrl, the bands sized for the drift and the row are not built (pending ``band-drift``).
   * - S3
     - A good lock 1.35 ns from the reference, inside a 1.4 ns dead zone, is reported lost when the
       divider delay grows by 100 ps with temperature, and the FLL then disturbs a good clock.
     - moderate
     - Acquisition uses the narrow dead zone and lock monitoring a wider one, wider than the worst
       drift of divider delay and dead zone.
     - Not yet covered. The pfd's second discriminator and the logic bench case will cover it.
   * - S4
     - The plan's 2.1 MHz was the open-loop crossover. With the zero, the C2 pole and the delays, the
       closed-loop -3 dB bandwidth was about 3.8 MHz, over the 3 MHz limit.
     - serious
     - The filter is built with R 3.5 kOhm, C1 100 pF and C2 4 pF. With the plan's gains that gives a
       crossover of 1.13 MHz and a closed-loop bandwidth of 1.77 MHz (``behavioural/loop_numbers.py``),
       and 4.2 kOhm, 88 pF and 3.5 pF would centre it at 2.1 MHz. The transistor gains differ from the
       plan's (the detector's charge gain spreads from 0.046 to 0.157 fC/ps over corners and ratios in
       the loop bench), so the final values are set with the model, and the ring's phase-noise target is
       recomputed there.
     - The model bench's bandwidth row, from the sampled loop with the corner's filter (pending).
   * - S5
     - Found in the behavioural loop, not by a reader. The sampling loop holds the first lock point it
       meets against the 5 uA FLL pump while the divided edge sits 2 to 6 ns from the reference, so
       the pfd passes a pulse every cycle and a standing error of 35 to 160 ps remains.
     - serious
     - None yet, because the remedy changes the handoff. Candidates are a handoff in sequence (the
       FLL alone until the pfd is quiet, then the sampling loop alone) with a lock-monitor dead zone
       wider than half a ring period beyond the pump's, or a monitor that looks for slips of the divided
       edge.
     - Not yet covered. The architecture change needs its own review, and the logic bench must hold the
       standoff as a case.

Review of the first transistor loop and of the handoff change
-------------------------------------------------------------

The first transistor loop was read netlist by netlist with short checks on a copy (cases D1 to D10),
and the handoff change that it forced was reviewed by hand calculation (cases H1 to H5). Run names
refer to the runs record.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With preset low the preset divider's midpoint floated and leaked through the off pass gate
       into vctrl: 163 pA at ss_1v71_105C and 5.5 nA at the fast-hot crossing.
     - serious
     - A resistor keeper holds the midpoint near mid-supply and a tie switch joins vctrl to it in
       preset and hold, so no node of the preset path floats.
     - The leak bench (filter, disabled FLL pump and gm pump) at the three corners and at the
       fast-hot crossing: rows vctrl_leakage and vctrl_leakage_fast_hot.
   * - D2
     - The control pair's tails sat in triode, so Kvco fell about eightfold across the window.
     - serious
     - Not fixed. Two attempts failed (pfet pair; gate-input stage with resistor degeneration): no
       gate-input pair keeps its tail saturated over 0.5 to 1.2 V at 1.71 V, and the ring's frequency
       follows its current only as about I^0.45. The gm pump's gain code was widened instead, so the
       table can trim a larger Kvco spread. A third attempt, a bias whose gain is trimmed by the band
       code, reaches 1.13 to 1.27 within tt and ss and 1.30 at ff but doubles Kvco/f, so it waits on
       the branch bias-trim for a new filter and gain table. Its replica change (MPSR W 4), which
       removes a start-up gap of the ring at ss, was tried alone and is not taken yet.
     - The ring bench prints Kvco/f per band and kvco_spread. The attempts are in the failure notes
       on the bias. Stands in the pending list.
   * - D3
     - Free-running rings 20 ppm off read locked under the first loop bench's test.
     - serious
     - The loop bench starts at least 0.5 MHz off frequency and 200 ps off phase, and locked needs the
       mean frequency over whole reference periods of the last 0.5 us within 2 ppm and the final
       error within 100 ps.
     - lock_typical and lock_corners; measurement tests with free-running rings that must read
       unlocked.
   * - D4
     - An off band switch node floated and swung from -0.50 to +1.31 V each cycle.
     - moderate
     - A weak pfet (L 1 um) from each switch node to its ring node, gated by the band bit, so the off
       node follows the ring node. At tt, code 0, 0.85 V the off nodes stay within 0.11 to 1.89 V.
     - The ring bench's band rows at every corner.
   * - D5
     - The schematics were written by a program as grids joined by labels.
     - moderate
     - The drawing scripts are removed. Every schematic is edited by hand with wires, and the redrawn
       pulser, divider and bias netlist to the same circuits as before.
     - Reading.
   * - D6
     - Wrong size reasons in the sampler and the bias, and a PFD catcher clocked by the OR of up and
       dn that made runts.
     - moderate
     - The reasons were measured and corrected. The catcher is a kit flop clocked by the same late
       edge that passes up or dn.
     - The pfd bench's seen_clean figure, and reading.
   * - D7
     - CI ran 66 minutes and 328 core-minutes; the frequency search on the whole core thrashed at ff.
     - serious
     - Searches run on the ring and bias alone or on the detector alone. The loop bench uses the
       specification's two-run method: a settling run with a behavioural ring fitted at the corner and
       the transistor detector and filter, and ten periods of the whole transistor core started near
       lock. After CI run 1 (256 core-minutes): the settling run ends once settled, the model bench
       measures only its rows' inputs (the gain table's generator asks for the rest), the ring decks
       drop the gm pump, the spur bench starts from the probe, and ngspice uses the KLU solver
       (failure note on the CPU budget).
     - CI's wall and CPU times in the runs record: CI run 3, 30.4 minutes and 149.1 core-minutes; CI run
       4, with the extracted ring, 37.3 minutes and 187.5 core-minutes, and CI run 5 39.6 minutes and 196.2,
       over the budget and open.
   * - D8
     - The first pump pulse after enable sampled hold nodes still charging from 0 V and delivered
       -4.2 fC, against a 72 ps lag.
     - serious
     - A kit flop in the pulser, cleared while en is low, blanks the first pulse.
     - The model's relock figure takes the first pulse from the detector's characteristic sweep.
   * - D9
     - The PFD took the branch where up stays high about 18 ns each cycle, from its start history.
     - serious
     - The phase flops are released at the first falling reference edge after the divider's first
       edge, so acquisition starts on the short branch that the phase gives.
     - The pfd bench's start_branch_ok with both edge orders (row pfd_start_branch), and the logic
       bench's cold starts.
   * - D10
     - The ring's lvt pfet (L 0.5 um, W 128 um) stopped ngspice on the kit's binned library.
     - moderate
     - Every device lies inside the binned library's ranges (starve pfets split into two W 80 um).
     - ``make binned`` runs the ring bench on the binned library at typical.
   * - H1
     - The FLL alone was underdamped (0.09 to 0.24) on the filter sized for the sampling loop.
     - serious
     - The FLL pump delivers about 95 uA (damping 0.74 at ss_1v71_105C), and the band-step timeout
       comes from the model's FLL settling.
     - The model's fll_settle and the logic bench's cold starts at three corners.
   * - H2
     - A tail-scaled gain code hardly moved a degenerated gm, and two bits could not span the spread.
     - serious
     - Three bits select repeated output legs of the gm pump, unselected legs steered to a dump node
       that follows vctrl. The model fills the table per band and ratio.
     - The bandwidth and phase_margin rows at every corner with the table's code.
   * - H3
     - A wide-zone PFD monitor could not see slips of the sampling loop.
     - serious
     - A lock detector samples ph90/ph270 at the detector's instant (quad) and compares the held
       detector value with a window (inwin). The helper is off in lock.
     - The detector sweep's quad and inwin, the logic bench's slip and drift cases, and the power row
       with the helper off.
   * - H4
     - Relock with the sampling loop alone had no bound from the unstable crossing.
     - serious
     - While quad is wrong the FLL pump adds a fixed nudge current (about 160 nA at tt), and the relock
       figure is the worst over a full period of restart phase and the droop range.
     - The relock row and the logic bench's standby exits over a full period.
   * - H5
     - Every standby write restarted the loop.
     - moderate
     - A write restarts only when it changes ratio12, an override flag or an override value.
     - The logic bench's standby_keeps_state case.


Review of the calibrating loop on the drawn ring
------------------------------------------------

The loop with the drawn ring was read against the model, the logic and the benches, with short runs on a
copy (cases V1 to V16), and the plan's fix for the tuning law was reviewed by hand calculation (cases P1
to P5). Case V17 came later, from a closed-loop run of the whole core. The cases that the model, the logic and the benches answer are covered now. The redesign that
these cases asked for was then tried. The FLL pump's current code, the gm pump's input stage and the
pulser's hold ramp are in the design. The ring that follows its current, its bias, the geometric gain
code, the replica window and the folded layout are not, and each row below names the failure note of
its attempts and the pending row that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The ring's starves act as resistors, so the ring follows its bias current as about I^0.45 and
       Kvco/f falls from 0.42 to 0.09 /V across the window at ss_1v71_105C.
     - serious
     - Starves that are current sources, split into a fixed share and a controlled share.
     - The ring bench's kvco_flatness and ring_current_slope rows of the project's own, which the present
       ring misses (pending). A redesigned ring with saturated split starves followed its current with a
       slope of only 0.54 to 0.66 at the slow corner's band 0 (failure notes on the saturated starves'
       slope and on the ring's even state), so no new ring is in the design.
   * - V2
     - The bias's control tails sit in triode at vctrl 0.5 V and saturate only near 0.85 V at tt.
     - serious
     - A V-to-I whose control share is forced across res_high_po by a pfet under an amplifier.
     - Not yet covered. A bias with the amplifier was designed (failure note on the bias's control
       amplifier, slope within 2.5 to 4.6 % of 1/R_vi at the corners and crossings) but needs the new
       ring's ports, so it is not in the design (pending).
   * - V3
     - The lock detector's window is centred on zero held difference while the pump's zero sits up to
       85 mV off it, so at ff_1v89_m40C lock is never claimed.
     - serious
     - A window comparator that replicates the pump's input stage.
     - The codes bench's gm_zero and lockdet_window_centre rows at every corner, and
       lockdet_window_centre_mismatch under ten samples at typical, which misses because no replica was
       built and the pump's own zero spreads by tens of millivolts under mismatch (pending, failure notes
       on the window under mismatch and on the pump's random zero).
   * - V4
     - The drawn ring is a straight row with full-length tracks: 44 fF a node, 0.69 of its schematic.
     - moderate
     - A folded ring routed locally, shields only at sampled taps.
     - Not yet covered. A folded layout of the present ring was drawn as a candidate (pending, failure
       note on the fold); the drawn ring is still the straight row.
   * - V5
     - The control pair's reference comes from a supply divider, so supply moves the ring like vctrl.
     - moderate
     - A filtered reference voltage across res_high_po, no level from a divider.
     - Not yet covered. The redesigned bias takes no level from a divider but pushes the ring by 1.1 to
       2.1 % for 100 mV (failure note on supply pushing), and it is not in the design (pending).
   * - V6
     - The detector characteristic was measured one period a lag: clustered samples, wrong signs, a
       slope 0.59 to 2.52 times the static gain and a false stable zero at ss_1v71_105C ratio 12.
     - serious
     - Edges placed on the detector deck's own settling ring, the static sweep held two periods a lag
       in rising order, and the characteristic swept once round the period in 15 ps steps near the
       zero. A check fails the bench unless the curve is monotone between its crossings, its zero is
       within 10 ps and its slope within 15 % of the static sweep (failure note on the characteristic).
     - The check in every model and loop bench run, and its tests with a wrong-sign outlier, a zero
       50 ps off and a missing crossing. ff_1v89_m40C ratio 12 fails the check (pending relock and
       model rows).
   * - V7
     - Bandwidth and margin were printed at one lock point, though the lock vctrl moves by half a band
       step and with drift.
     - serious
     - The model bench measures the lock band over the lock vctrl plus or minus 0.25 V, and the rows
       print the worst over that region with the table's code, the lock-point figures beside them.
     - The bandwidth and phase_margin rows (pending with their region figures).
   * - V8
     - The margin carried a zero-order-hold lag that a pulsed pump does not have.
     - serious
     - Bandwidth, margin and peaking come from the sampled loop gain in z with the pulse delay and
       width; the continuous form is printed beside as a check.
     - The sampled loop's known-answer tests (a first-order loop and a loop with a pulse delay) and its
       agreement with the sampled step response.
   * - V9
     - The agreement figure compared a model started at lag 0 with a settling run started 250 ps off,
       and the transistor check's correction was never compared with the model.
     - serious
     - The model starts from the settling run's first sample and its first pulse, read from the run;
       the check's correction is compared with the model's at the same lags.
     - The model_agreement row, and the check_agreement row of the project's own (at most 20 %).
   * - V10
     - R, C1 and C2 were taken at nominal, and the detector noise covered the gm pump only.
     - moderate
     - The filter is simulated at the corner and fitted; the reference receiver's and pulser's timing
       noise and the sampler's kT/C are added.
     - The model bench's filter figures and the jitter row's sources (pending jitter row).
   * - V11
     - The band was ranked on one quantised window, so ss_1v71_105C ratio 8 kept a band that tops out at
       398 MHz.
     - serious
     - Four windows a trial, a near tie broken towards the band at or above the target.
     - The logic bench's band-edge cold starts (misses listed in pending).
   * - V12
     - The band-step rule ignored an FLL pinned one count short.
     - serious
     - The band steps once towards the error when every window of an attempt reads on one side of 32
       and the PFD never went quiet.
     - The logic bench's band-step and drift-past-a-band-edge cases.
   * - V13
     - The 6-bit count wrapped at ratio 8 above 800 MHz.
     - serious
     - An 8-bit Gray count and window count.
     - The logic bench's fast-ring case at ff_1v89_m40C ratio 8.
   * - V14
     - Preset and search ignored standby.
     - moderate
     - Standby is honoured in every state.
     - The logic bench's standby entry from every state.
   * - V15
     - The logic bench's handoff check missed gated pump slots, and its false-lock check allowed
       1000 ppm.
     - serious
     - The handoff check runs every period, and the false-lock check uses the lock definition (2 ppm
       and the inwin window).
     - The logic bench (pending logic_bench row with its listed misses).
   * - V16
     - The ring decks ran about 3000 ppm slower than the ring in the whole core.
     - serious
     - The ring decks carry the core's own next stages on the taps and start the ring near its balance
       point (failure note on the ring decks).
     - The check_drift row of the project's own (at most 500 ppm) from the transistor check.
   * - V17
     - At tt_1v80_27C, 400 MHz, the whole core locks outside the lock window, so lock is never claimed.
     - serious
     - The pump pulse starts 2 ns after the hold, and the dump follower takes 30 uA.
     - Rows lock_flags and lock_window_margin.
   * - P1
     - A follower-based V-to-I has no headroom at 1.71 V.
     - serious
     - The control share is forced across a resistor to ground by a pfet under an amplifier.
     - Not yet covered. The redesigned bias's amplifier (nfet and pfet pairs summed) tracks vctrl from
       0.45 to 1.25 V within 12.5 mV at every corner and crossing, but the bias is not in the design
       (pending).
   * - P2
     - A 2:1 bank does not cover 2.9:1 with a current-following ring.
     - serious
     - A thermometer bank of seven elements in geometric steps, at least 3.3:1 over the eight bands.
     - Not yet covered. The thermometer bank belongs to the ring redesign, which is not in the design
       (pending).
   * - P3
     - Filtering the reference does not filter the mirrors that drive the starves.
     - moderate
     - Each starve splits into a device on the filtered reference gate and a control device.
     - Not yet covered. The split starves belong to the ring redesign (pending); the jitter row still
       holds on the present bias.
   * - P4
     - The nominal loop closes at 1.67 MHz, not 2.1, and a band-indexed table cannot see the R_vi
       spread.
     - serious
     - The filter re-centred for 1.43 MHz and 55 degrees, and the table regenerated at three corners.
     - Partly. The gain table is regenerated at the three corners for the new gm pump. The filter keeps
       3.5 kOhm, because the larger resistor only helps with the current-following ring; bandwidth and
       phase_margin over the lock region stay pending.
   * - P5
     - A gm-code-scaled FLL pump carries the charge-gain spread into its damping.
     - serious
     - A 2-bit FLL pump code from its own column of the logic's table.
     - The FLL pump's 2-bit current code from its own table column, and the model bench's
       fll_damping_low and fll_damping_high rows of the project's own. A damping of 1 or more never goes
       quiet in the model (failure note on the FLL's quiet range), and flat band tops still spread the
       damping at the fast corner (pending).
