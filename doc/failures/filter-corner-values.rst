Filter values read at nominal
=============================

What was seen
-------------

The model took R, C1 and C2 from the filter netlist's text with the kit's
nominal sheet figures (3507 Ohm, 99.0 pF and 4.0 pF) at every corner. An AC
run of the schematic filter block at each corner's models, temperature and
supply, fitted to R in series with C1 and C2 across both, gives the values
below.

============== ======== ======== ========
Corner         R (Ohm)  C1 (pF)  C2 (pF)
============== ======== ======== ========
tt_1v80_27C    3502     100.0    4.09
ss_1v71_105C   4128     112.2    4.60
ff_1v89_m40C   2933     88.4     3.60
============== ======== ======== ========

In the development run of ``signoff sim signoff/pll.toml model`` at
ss_1v71_105C, ratios 8 and 12, on the current tree (model figures from
schematic blocks and the extracted ring), the corner's values move the
lock-point bandwidth from 2.85 to 3.41 MHz at ratio 8 and from 2.18 to
2.54 MHz at ratio 12, and the jitter estimate from 10.79 to 10.10 ps and
from 12.79 to 11.92 ps.

Cause
-----

The high-resistance poly resistor is 18 % above its nominal value at the
slow corner (process and 105 C together) and 16 % below at the fast corner,
and the MIM capacitors spread by 11 to 13 % with process. The text carries
neither.

Fix
---

The filter's values are now fitted at the corner, in 0.2 to 0.3 s of CPU a
case, for the model bench and the loop bench. A fit that misses any point by
more than 1 %, or a value more than a factor of 1.5 from the text's, stops
the run. Not fixed yet: at ss_1v71_105C, ratio 8, the lock-point bandwidth
with the corner's resistor is above the specification's 3 MHz, and the
filter or the gain table has to be set for the corner's spread.
