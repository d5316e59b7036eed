Detector noise from the gm pump alone
=====================================

What was seen
-------------

The jitter estimate's detector term held only the gm pump's current noise.
The reference receiver's and the pulser's timing noise, which move the
sampling instant, and the kT/C noise of the hold capacitors were missing.

Cause
-----

The noise measurement ran .noise on the ring, the bias, the gm pump and the
output buffer only.

Fix
---

Each stage of the path from the reference pin to the sampling switches'
gate is held at its switching point, and .noise of its output, through the
output's slope at the switching threshold in a transient after a
reference edge, gives its timing noise (white spread to half the reference
frequency, flicker directly). The hold capacitance is measured at the
corner with the switches open, and 2kT/C is referred to lag through the
sampled slope, the charge gain over the pump's transconductance times the
pulse width. The three enter the estimate as lag noise at the detector,
through the sampled closed loop.

In the development run of ``signoff sim signoff/pll.toml model`` at
ss_1v71_105C on the current tree (model figures from schematic blocks and
the extracted ring), the stages gave 117 fs (receiver) and 75 to 219 fs
(pulser stages) of white timing noise an edge, and kT/C on 132.4 fF gave
332 fs of lag a sample at ratio 8. Their jitter terms are 0.10, 0.38 and
0.14 ps at ratio 8 and 0.09, 0.36 and 0.13 ps at ratio 12, so the total
rose by less than 0.01 ps. The measurement added about 14 s of CPU a case.

Every figure is an estimate. The noise of a stage held at its switching
point is larger than a fast transition collects, the hold capacitance leaves out the gm
pump's and the lock detector's inputs, and the sampler's tap path and the
pump's pulse timing are not included (at lock the held difference is near
zero, so pulse timing moves little charge).
