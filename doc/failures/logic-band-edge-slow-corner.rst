Cold starts at the top of a band at the slow corner
===================================================

What was seen
-------------

The logic bench's band-edge cases scale the plant's tuning so that the target falls 0.25 V below or above
the preset level in one band, and then cold start. At tt_1v80_27C every one of the 32 cases locks, and two
fail only on the false-lock check at 2.0 and 2.1 ppm. At ss_1v71_105C (development run
``build/dev/logic/final``, model plant) 9 of the 32 never flag lock and 6 more fail only on the false-lock
check (4.1 to 20.1 ppm, no period outside inwin):

.. list-table::
   :header-rows: 1

   * - Ratio
     - Never locks
     - Flagged while settling
   * - 8
     - band 0 top, band 1 bottom and top
     - band 2 top, band 4 top
   * - 12
     - band 0, 1, 2, 3 and 4 top, band 5 bottom
     - band 2, 3 and 4 bottom, band 7 top

In band 0 at ratio 8 with the target at the top edge, the search keeps band 0 and the FLL swings vctrl
between 0.98 and 1.19 V with a period of about 450 reference periods. The PFD never stays quiet for 64
periods, and the sequencer fails after the timeout and its extension. Where the search keeps a band in
which the sampling loop cannot pull in, the sequencer cycles between acquisition and the FLL and then
fails.

Cause
-----

The slow corner's tuning is flat above the preset level. In band 0 the plant's ring moves from 396 to
405 MHz between 0.98 and 1.5 V, about 17 MHz/V against several hundred at the preset level. The FLL pump
current is fixed, so the FLL there is slow and barely damped, and the sampling loop's bandwidth and pull-in
range are small. This is the flat tuning law of the drawn ring's starves (the design review's V1).

Not fixed yet
-------------

The logic cannot lend the FLL damping it does not have. The cases stay as listed misses until the
oscillator's tuning is redesigned (V1) and the FLL pump gets its own gain code (the design review's P5).
