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
measurements add 8 to 12 shorter runs of 20 to 80 s each, so a whole corner takes 19 to 24 minutes of CPU.
That is below the 30 minutes a corner that the specification allows for a transistor run, so the loop
bench runs the whole transistor core at every corner and the two-run method is not used.

``signoff run`` runs every corner and ratio at once on separate cores, eight at a time, so the six loop
runs set the wall time of the sign-off run.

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

SIGNOFF_RUNS
