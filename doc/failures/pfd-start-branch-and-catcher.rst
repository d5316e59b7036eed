Phase detector branch at start, catcher runt and dead zone
==========================================================

Failing case
------------

The phase flops were released as soon as en rose. When the reference came first and the divided clock started later, up stayed high for most of each period (about 18 ns on the review's run) while the same phase on the other branch gives a 1.5 ns dn pulse. benches/pfd.sp on the former pfd at tt_1v80_27C prints start_branch_ok = 0. The catcher was a flop clocked by the OR of up and dn, so a pulse just past the dead zone gave it a runt clock. The dead zone was about 2 ns, against 0.4 ns now.

Fix
---

A kit flop notes the first divided edge after en, and a second one, clocked on the falling reference edge, then releases the phase flops, so the first compared edges lie within half a period and the branch follows the phase. Each flop output goes through a dlygate4sd3 (0.28 to 0.39 ns over the corners); up is the flop output and its delayed copy before the late edge (the nand of both outputs through a buffer). The catcher is a kit flop clocked by the same late edge that samples the delayed copies and its own output, so seen is a flop output and passes at the same phase as up and dn.

Run
---

benches/pfd.sp: dead_zone_ns 0.38 at tt_1v80_27C, 0.30 at ss_1v71_105C, 0.28 at ff_1v89_m40C; the catcher's zone 0.40, 0.30 and 0.28 ns; seen_clean = 1 and start_branch_ok = 1 at all three, with a 1.28 to 1.39 ns dn pulse when the reference comes first and a 1.21 to 1.36 ns up pulse when the divided clock comes first. CPU time 48 to 54 s a corner.
