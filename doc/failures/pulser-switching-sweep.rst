Switching points of the sampling path by DC sweep
=================================================

What was seen
-------------

The noise measurement of the sampling path (reference receiver and pulser)
first found each stage's switching point with a DC sweep of a source on the
stage's input, five copies of the pulser, sampler and lock detector in one
deck, 0.25 mV a step. At ss_1v71_105C on the schematic blocks (a development
run of the noise measurement's sampling-path step alone, on the corner header
and netlist of a model bench run, current tree) the deck ran for more than
ten minutes without finishing. The same deck at 10 mV a step took
48 s of CPU for 172 points, with dynamic gmin stepping at many of them, and
still 20 s with the lock detectors removed and the default sparse solver.

Cause
-----

Each point of the sweep solves all five copies, and the pulser's blanking
flip-flop and the samp and sampb keepers make many points converge only
after gmin stepping. A sweep fine enough to land a high-gain stage near
mid-supply needs thousands of such points.

Fix
---

Every stage on the path inverts, so a controlled source on its input, set to
mid-supply plus 20 times the output's distance from mid-supply, closes a
loop that holds the output within about 25 mV of mid-supply. One operating
point of the five copies gives every stage's switching point in 2.6 s of
CPU, and the noise deck then holds the input at that voltage with a plain
source, so the loop does not reach the noise analysis.
