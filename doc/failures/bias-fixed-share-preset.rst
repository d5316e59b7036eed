Fixed share reference and preset level
======================================

What was seen
-------------

Scratch netlists of the bias alone, runs in build/dev/ringbias/scratch/bias (schematic level).

1. The fixed share first mirrored eight units of the constant-gm reference current into the fixed
   diode. Its V_f, the fixed current times R_vi, read 1.40, 1.61, 1.25, 1.32 and 1.75 V at
   tt_1v80_27C, ss_1v71_105C, ff_1v89_m40C and the slow and cold and fast and hot crossings: a
   band would span only 1.31:1 at the fast and hot crossing even with a ring slope of 1.
2. The first preset level, the reference current through res_high_po buffered by an nfet follower
   with a 63 uA sink, came down from 1.8 V into the filter model (100 pF through 4.5 kOhm and 4 pF)
   at the sink's slew rate: the 100 pF node was still 0.17 V high 1.2 us after the preset edge and
   0.05 V high after 1.9 us at tt_1v80_27C.
3. A pfet follower added beside it took its replica current from the preset node through
   separately biased pfet and nfet mirrors (20 and 21.7 uA at tt_1v80_27C), which moved the level by
   10 %.

Cause
-----

The constant-gm current times a resistor carries the mobility and resistor spread of the
reference. A follower sinks no more than its bias current. Two independent mirrors of opposite type
do not cancel.

Fix
---

The fixed share forces the reference diode's gate voltage nb (0.71 to 0.76 V over corners and
crossings) across RF, the same resistor type and width as R_vi, with a small amplifier and a pfet:
V_f is nb times R_vi over RF, 1.30 to 1.40 V. The preset level is a quarter of the fixed share
through RP, buffered by class AB nfet and pfet followers whose pfet replica current is returned to
the preset node by a mirror of its own sink. Bench bias.sp (build/dev/ringbias/bias_standin_tt, _ss and _ff, netlist of
build/dev/ringbias/xschem/bias.sch): vpreset 0.86, 0.83 and 0.89 V; after a preset from either rail
the 100 pF node settles with a time constant of 0.47 to 0.50 us against the filter's own 0.45 us.

Not run
-------

The preset level at the crossings through signoff sim, and its mismatch.
