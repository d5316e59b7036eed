Dead zone spread with a plain RC delay
======================================

What was seen
-------------

The first pulse-width discriminator delayed each pump pulse with a
res_high_po resistor (W 0.35 um, L 30 um) charging a 7 um by 7 um
cap_mim_m3_1 into an inverter. On the phase detector bench with the
divided edge 5 ns late, the dead zone (shift less the passed width) was
2.41 ns at tt_1v80_27C, 3.69 ns at ss_1v71_105C and 1.68 ns at
ff_1v89_m40C. Scaled to 2 ns at typical, the slow corner would still
reach 3.1 ns and the fast corner 1.4 ns, outside 1.4 to 2.6 ns.

Cause
-----

Resistor and capacitor both move the same way at each corner (about +30 %
and -25 % together). The inverter trips near a fixed 0.95 V while the
supply moves by 5 %, which adds about 9 % more. The reset path, which is
subtracted, moves only +15 % and -28 %.

Fix
---

Most of the delay now comes from five kit delay cells
(sky130_fd_sc_hd__dlygate4sd3_1), which run faster at ss_1v71_105C than
at typical, followed by a shorter RC stage (L 14 um, 4 um by 4 um) that
pulls the slow corner back up. The dead zone is now 2.13 ns at
tt_1v80_27C, 2.19 ns at ss_1v71_105C and 1.51 ns at ff_1v89_m40C.
