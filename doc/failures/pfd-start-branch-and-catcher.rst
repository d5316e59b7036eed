Phase detector branch at start, catcher runt and dead zone
==========================================================

Failing case
------------

The phase flops were released as soon as en rose. When the reference came first and the divided clock started later, up stayed high for most of each period (about 18 ns on the review's run) while the same phase on the other branch gives a 1.5 ns dn pulse. benches/pfd.sp on the former pfd at tt_1v80_27C prints start_branch_ok = 0: with the divided clock leading by 1.5 ns, upc_max 1.86 V and dnc_max 9 mV; with it lagging by 1.5 ns, dnd_max 1.86 V and upd_max 9 mV. A run that reads a build/xschem/pfd.spice netlisted before the fix prints these same figures, so the netlist is made again from pfd.sch (make netlists) before sign-off. The catcher was a flop clocked by the OR of up and dn, so a pulse just past the dead zone gave it a runt clock. The review gives the former pfd a 2.1 ns dead zone; on the netlist made just before this fix benches/pfd.sp prints dead_zone_ns 0.36 at tt_1v80_27C, against 0.38 now.

Fix
---

A kit flop notes the first divided edge after en, and a second one, clocked on the falling reference edge, then releases the phase flops, so the first compared edges lie within half a period and the branch follows the phase. Each flop output goes through a dlygate4sd3 (0.29 to 0.43 ns over the corners); up is the flop output and its delayed copy before the late edge (the nand of both outputs through a buffer). The catcher is a kit flop clocked by the same late edge that samples the delayed copies and its own output, so seen is a flop output and passes at the same phase as up and dn.

Run
---

benches/pfd.sp: dead_zone_ns 0.38 at tt_1v80_27C, 0.30 at ss_1v71_105C, 0.28 at ff_1v89_m40C; the catcher's zone 0.40, 0.30 and 0.28 ns; seen_clean = 1 and start_branch_ok = 1 at all three, with a 1.27 to 1.42 ns dn pulse from 29.2 to 29.5 ns when the reference comes first, a 1.19 to 1.39 ns up pulse from 20.7 to 21.1 ns when the divided clock comes first, and no pulse on the other side (under 2 mV). Gate delays over the three corners: dlygate4sd3 0.29 to 0.43 ns, late edge buffer 70 to 140 ps, reset dlygate4sd1 0.11 to 0.25 ns, or3 and buffer 0.10 to 0.19 ns against the and3's 0.11 to 0.24 ns. CPU time 46 to 75 s a corner.
