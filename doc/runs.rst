Run record
==========

Each run below names its command, the commit it ran on and its corner. Every figure comes from the
schematics with estimated wire loads. No layout is drawn yet, and no figure comes from the model, which is
not built yet.

Loop bench CPU time
-------------------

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
-----------------------------------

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
-------------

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
