Replica bias held the ring below its speed
==========================================

What was seen
-------------
In the first bias the replica half-stage had its pull-up starve diode-connected
(gate and drain on vbp) above the replica inverter pfet. At tt_1v80_27C the
ring frequency stopped rising at 550 MHz for band code 0 as the reference
current went from 100 uA to 300 uA, because vbp stayed at 1.11 V, while fixed
bias voltages gave 1.1 GHz.

Cause
-----
With the diode on the starve device, the source of the replica inverter pfet
sat at vbp, so that pfet had only about 1 V of gate drive and limited the
replica current. vbp could not fall far enough to let the ring pull-ups follow
the pull-down current.

Fix
---
vbp is now taken from the replica output node, between the replica inverter
pfet and nfet, as in a stage whose output is high. The replica inverter
devices are wider than scale so that the starve devices set the current. The
ring now follows the bias to above 900 MHz at tt_1v80_27C.
