Bandwidth and margin fall out of range over the lock region
===========================================================

What was seen
-------------

The model bench now measures the lock band's tuning over the lock vctrl plus
or minus 0.25 V (one run of eleven held points with the loaded ring) and
prints the sampled loop's worst bandwidth and margin over that region at the
gain table's code. In development runs of ``signoff sim signoff/pll.toml
model`` at every corner and ratio on the current tree (model figures from
schematic block parameters), no case stays inside 1.5 to 3 MHz over the
region, and the margin falls below 50 degrees wherever the band flattens:

.. list-table::
   :header-rows: 1

   * - Corner, ratio
     - Kvco over the region
     - Bandwidth over the region
     - Least margin
     - At the lock point
   * - tt_1v80_27C, 12
     - 81 to 1157 MHz/V
     - 0.62 to 6.66 MHz
     - 39.7 degrees
     - 1.72 MHz, 61.9 degrees
   * - ss_1v71_105C, 12
     - 51 to 700 MHz/V
     - 0.52 to 5.55 MHz
     - 42.6 degrees
     - 2.52 MHz, 65.6 degrees
   * - ss_1v71_105C, 8
     - 33 to 494 MHz/V
     - 0.63 to 7.93 MHz
     - 47.5 degrees
     - 3.33 MHz, 64.7 degrees
   * - ff_1v89_m40C, 8
     - 16 to 1698 MHz/V
     - 0.24 to 6.89 MHz
     - 13.6 degrees
     - 6.45 MHz, 62.6 degrees

The runs at tt_1v80_27C ratio 8 and ff_1v89_m40C ratio 12 measured their
regions (63 to 911 and 144 to 1710 MHz/V) but stopped later in the detector's
characteristic check, so they printed no figures.

Cause
-----

Each band's frequency rises steeply at its foot and flattens at its top, and
the lock vctrl sits on the steep part, so Kvco changes by ten to a hundred
times over 0.5 V. The loop's bandwidth follows Kvco, and at the flat end the
crossover falls towards the filter's zero, where the filter gives little
phase lead. One gain code for each band can't hold the bandwidth within a
factor of two over such a spread.

Not fixed yet
-------------

The rows stand as measured. A tuning curve with a flatter Kvco near each
band's lock points, narrower band steps, or a gain code that follows vctrl
would narrow the spread. Each of these needs a redesign and a new gain table.
