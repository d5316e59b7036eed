Architecture as built
=====================

The clock source follows the plan of blocks, ports and budgets given in the project's architecture
document. This page records where the built design departs from that plan and why. Figures come from the
schematics with estimated wire loads, and each names the run that made it.

Core
----

``spice/pll_core.sp`` instantiates the ten leaf blocks with the ports of the plan's block table. Two
things are added at this level.

* The core brings ``vctrl`` out as an analog test port. The loop bench holds it from a source only while
  it measures the ring's frequency and the detector's charge with the filter isolated (``c1_hold`` high),
  and leaves it open in the closed-loop run.
* The unused taps (ph45, ph135, ph225, ph315) carry two dummy tap receivers each. Every tap then drives
  exactly two receivers of the same size (nfet W 1 um, pfet W 2 um, both L 0.15 um), which is the input of
  the sampler, the divider and the output buffer.

Ring and bias
-------------

Every ring pfet is ``pfet_01v8_lvt`` at L 0.35 um, the shortest length that device takes, because the
standard pfet has a threshold near 0.9 V at L 0.3 um and above in the kit's models and stalled the first
ring (see the failure notes). The ring nfets are at twice the minimum length as planned.

The constant-gm reference carries about 65 % of the mid-window ring current, not 85 %. The control pair
needs the larger share for each band to span at least 1.3:1 at the slow corner.

Loop filter
-----------

The plan's 2.1 MHz was the open-loop crossover, which left the closed-loop -3 dB bandwidth near 3.8 MHz.
The filter was first moved to R 3.5 kOhm, C1 100 pF and C2 4 pF. The behavioural loop then gave a
crossover of 1.13 MHz, 58 degrees of margin and a closed-loop bandwidth of 1.77 MHz with the plan's
charge gain and Kvco (``loop_numbers.py`` of the behavioural models). R 4.2 kOhm, C1 88 pF and C2 3.5 pF
centre the closed-loop bandwidth at 2.1 MHz with the plan's gains. The measured transistor gains differ
from the plan's, so the final values are set with the model, which is not built yet.

Lock point
----------

The transistor detector locks on the rising zero crossing of ph0 - ph180, not the falling one. The loop
bench measures the pump charge at two phases around a crossing and takes the crossing where the charge
rises with the ring's lag, so it finds the lock point from the circuit rather than from a convention.
