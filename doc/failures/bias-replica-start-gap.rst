Ring that did not start at the slow corner near 100 uA
======================================================

What was seen
-------------

In gain table run 2 the tuning curves at ss_1v71_105C had no edge within 40 ns in bands 0 and 1 at vctrl
0.6 V. A development run of the ring and bias at ss_1v71_105C (ring_points on the model bench's netlist,
60 ns a point) read band 0 as not oscillating at 0.55 and 0.6 V and band 1 at 0.6 V; at 0.5 and 0.65 V and
above both ran. With an ideal current into the vbn diode, band 0 did not start from about 80 to 118 uA and
settled with ph0 and ph180 both at 0.25 V, while a ring already running kept going when its current was
lowered into that range. The ring bench passed only because its points (0.5, 0.65, 0.85, 1.05, 1.2 V) fall
either side of the gap.

Cause
-----

The bias block's replica sets vbp, the ring's pull-up starve voltage, from a replica half-stage whose
pull-up starve (MPSR) was W 5 um. With that replica the pull-up starves of the ring sit strong enough,
at the slow corner and in the widest bands, for the common-mode state with both outputs low to hold at
currents near 100 uA, so the ring latches there at start.

Tried, not yet taken
--------------------

MPSR at W 4 um. The same development run then read bands 0 and 1 running at every point from 0.5 to
1.2 V (band 0: 508 MHz at 0.5 V, 580 MHz at 0.6 V, 708 MHz at 1.2 V), about 2 to 5 % faster than before,
and the ring bench at ss_1v71_105C passed (f_low 224 MHz, f_high 725 MHz, overlap 58 %). With an ideal
current source the ring started at every current from 50 to 420 uA in bands 0 and 1 at ss_1v71_105C and in
band 0 at ff_1v89_m40C from 50 to 600 uA (scratch runs of the third bias attempt, whose replica is the same).

The model bench's design-input run on that bias then failed at three of six cases: at ss_1v71_105C, both
ratios, the noise run's 25-kick transient left too few undisturbed periods around its last kicks, and at
tt_1v80_27C ratio 8 the ring's start delay plus its spread came out longer than one reference period. The
ring's start after enable therefore changes with the replica, and the benches that time the reference
against it need a look before the change can stand. The bias keeps W 5 um, and the start-up gap stays
open in the pending list.

Taken with the drawn ring
-------------------------

The extracted ring latched at ss_1v71_105C in bands 0 to 2 near 0.65 V with W 5 um, and W 4 um with the
pair 1.2 times wider removed that (failure note on the extracted ring), so the replica is now W 4 um. The
model bench's kick transient failed again at ss_1v71_105C ratio 12 in gain table run 3, because its last
kick left too few undisturbed periods before the end of the run; the run now ends two periods later. The
latches that remain are listed in the failure note on the ring's common-mode state.
