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
     - Not yet covered. The model bench's bandwidth and phase_margin rows at every corner and both
       ratios, and the gm-spread fault, will cover it.
   * - R2
     - A count of 32 plus or minus 1 is too coarse for the handoff and the lock flag. An FLL still
       20 MHz off handed off and slipped while locked was asserted.
     - serious
     - Handoff and lock come from a quiet PFD (no pulse past the dead zone for 64 cycles), caught by
       the pfd's seen latch. The count serves only the band search and the wrong-harmonic check.
     - Partly covered. The pfd schematic holds the dead-zone discriminators and the seen latch. The
       logic bench cases (cold start from every band edge, an FLL still slewing, a slipping loop) are
       not built yet.
   * - R3
     - A ring at -90 dBc/Hz at 1 MHz gave 12.6 to 13.8 ps from the ring alone.
     - serious
     - Ring target -96 dBc/Hz at 600 MHz and -99.5 dBc/Hz at 400 MHz at the slow corner, twice the
       minimum length in the ring and light starving.
     - Not yet covered. The jitter row of the model bench, with the ring's impulse sensitivity and
       device noise, will cover it.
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
       while disabled. The relock row and the transistor standby-exit run are not built yet.
   * - R7
     - Relock from the unstable crossing had no bound.
     - moderate
     - The restart phase is set by the retimed edge and the known start state, and the model sweeps
       the start phase over a full period.
     - Not yet covered. The relock row and its full-period figure will cover it.
   * - R8
     - A ratio write while locked never returned to band search and set cal_fail after 41 us.
     - moderate
     - A ratio or override write restarts from preset and band search, a quiet-FLL timeout steps the
       band once, and the lock monitor is masked across standby.
     - Not yet covered. The logic bench will cover it.
   * - R9
     - The largest binary bank step left 568 to 595 MHz unreachable at the slow corner.
     - moderate
     - Each band spans at least 1.3:1, adjacent codes step by at most 1.2, and the bank ratio is at
       least 2.
     - The ring bench's band_overlap row at every corner, on the schematic until the ring is drawn.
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
     - Not yet covered. The logic bench and the relock row will cover it.
   * - S2
     - The band chosen at cold start can leave lock at 1.15 V, 2 % of frequency from the window's
       edge, and temperature drift then walks vctrl out of the window.
     - serious
     - A limit on ring drift at a fixed band over temperature and supply, band span and steps sized to
       keep vctrl inside the window after that drift, and a band search that centres vctrl.
     - Not yet covered. A drift figure of the ring bench and its row will cover it.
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
     - Not yet covered. The model bench's bandwidth row will cover it.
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
