Ring locked in its common-mode state
====================================

What was seen
-------------
At ff_1v89_m40C, band code 0 and vctrl = 1.2 V, ph0 and ph180 both settled at
0.17 V about 2 ns after the enable edge and stayed there. The latch devices
were then 0.23 of the inverter widths. At the slow and cold crossing
(ss, 1.71 V, -40 C) the same state appeared at vctrl = 0.7 V with the latch at
0.3.

Cause
-----
The eight inverters form an even loop, which also has a static solution with
both outputs of each stage equal. Only the cross-coupled latch makes that state
unstable. At high current the main inverters overpowered the weak latch. At the
slow and cold crossing the stage 0 bias switch, built of standard-threshold
devices, passed vbn and vbp so slowly that stage 0 ran at a different current
from the other stages for tens of nanoseconds and the ring fell into the same
state.

Fix
---
The latch devices are 0.3 of the inverter widths (1.8 um nfet, 4.8 um pfet),
and the stage 0 bias switches are lvt devices 4 um wide. The ring now starts at
every corner and at both crossings, and stays oscillating at ff_1v89_m40C with
vctrl up to 1.8 V. A latch of 0.35 or more slows the ring below 700 MHz at
ss_1v71_105C.

Seen again on the extracted ring
--------------------------------
The drawn ring, with 1.25 times the starves, latched in the same state at
ss_1v71_105C in bands 0 to 2 at vctrl 0.65 V. With the pair 1.2 times wider and
the bias replica's pull-up starve at W 4 um (failure notes on the extracted
ring and on the ring that did not start at the slow corner), the extracted ring
started at every point from 0.5 to 0.7 V in 25 mV steps in bands 0 and 1 at
ss_1v71_105C, and the ring bench started every point at the three corners.
Three cases still latch, so the start margin is small and stays open in the
pending list: the bare schematic in band 0 at 0.55 to 0.60 V at ss_1v71_105C
(quadrature bench development runs), the extracted ring in band 0 at 0.5 V at
the slow and cold crossing (ss, 1.71 V, -40 C; ``make crossings``), and any
mismatch sample, which was not simulated for start-up.

The slow and cold crossing was a bench window
---------------------------------------------
The extracted ring at the slow and cold crossing did not latch. Its ring bench
point for band 0 at 0.5 V timed seven rising crossings inside a window sized for
a ring of at least 500 MHz, and the ring ran there at 409.5 MHz, so the seventh
crossing fell 0.21 ns after the window ended and the bench printed a failing
value. An 80 ns transient of the same deck showed full swing. The ring bench now
reruns a point that started but missed its seventh crossing with twice the
window, and a development run of ``signoff sim signoff/pll.toml ring`` at
ss_1v71_105C with -40 C read 186.6 to 864.4 MHz with 86.3 % overlap. The bare
schematic's latch at ss_1v71_105C and start-up under mismatch stay open.
