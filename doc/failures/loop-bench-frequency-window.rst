Mean frequency read between arbitrary ring edges
=================================================

What was seen
-------------

A settling run at tt_1v80_27C, ratio 12, read -3.05 ppm over the last 0.5 us although its lag per
reference period moved by about 1 ps there, which is -2.05 ppm.

Cause
-----

The mean frequency counted from the first to the last ring edge inside the window. The pump pulse moves
vctrl inside each reference period, so the ring's edges are not evenly spaced within the period, and two
arbitrary edges carry that ripple into the count.

Fix
---

The count runs between the ring edges nearest the window's first and last reference edges, so whole
reference periods are counted. A test with a 3 ps ripple inside each period holds the reading within
0.3 ppm.
