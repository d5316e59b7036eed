Control share amplifier: output range, twin matching and peaking
=================================================================

Goal
----

The control share vctrl/R_vi forced across res_high_po by a pfet under an amplifier whose input
spans 0.45 to 1.25 V at every corner, pole at least 42 MHz, mirrored by a pfet twin with its slope
within 5 % of 1/R_vi (design review V2, P1).

What was seen
-------------

Scratch netlists of the bias alone, DC sweeps of vctrl and AC of the twin current, runs in
build/dev/ringbias/scratch/bias (schematic level, no ring).

1. Two five-transistor amplifiers, an nfet_01v8_lvt pair and a pfet_01v8_lvt pair, with their
   outputs tied on the forcing pfet's gate. With pfet_01v8_lvt W 20 L 0.5 as the forcing device
   the forcing node stayed at 0.53 V for vctrl 0.45 V at tt_1v80_27C: the gate needed 1.26 V and the
   pfet pair's source, the highest its output can reach, sat at 1.05 V. With pfet_01v8 W 8 L 0.5 the
   gate needed 0.48 V at the top, below the nfet pair's source at 0.6 V: the node lagged vctrl by
   70 mV and the slope error reached -43 %.
2. Folded, cascoded summing of both pairs into one output fixed the range (tracking within 5 to
   15 mV from 0.45 to 1.25 V at the three corners and both crossings). The twin at L 0.5 then read
   +15 to +19 % of slope error, from the drain voltage difference between the forcing device (drain
   on the resistor, 0.45 to 1.25 V) and the twin (drain on the control diode, 0.75 V). At L 2,
   W 96 the error fell to 3 to 4 % (7.8 % at the fast and hot crossing); a pfet_01v8_lvt cascode on
   both devices changed it by under 0.5 %.
3. With both pairs at equal strength the response peaked by 7 to 9 dB near mid-window, where both
   pairs are on, and a series resistor with the compensation capacitor made it worse (5.6 to
   11.4 dB for 0.3 to 5 kOhm).

Cause
-----

A five-transistor amplifier's output cannot leave the range between its own pair's source and the
opposite rail, so tying two of them leaves the forcing gate uncovered at one end of the window. The
twin's error is channel-length modulation over 0.5 V of drain difference. The peaking is the sum of
both pairs' gm at mid-window against one compensation capacitor sized for the ends.

Fix
---

Folded, cascoded summing of both pairs (candidate build/dev/ringbias/xschem/bias.sch), forcing
device and twin pfet_01v8 W 96 L 2, nfet pair W 0.75 L 1 against a pfet pair W 4 L 0.5 on six
reference units of tail, so that the middle of the window peaks less and the pairs load the
forcing node little, cascode levels from long diodes so that the folding devices keep their
saturation, 1.2 pF of compensation.

Bench bias.sp on the netlist of that schematic with a scratch stand-in ring on vfn, vfp, vcn and vcp
(runs build/dev/ringbias/bias_standin_tt, _ss, _ff through signoff sim, _sc and _fh with the
crossing headers): slope error 3.2, 4.3 and 2.7 % at tt_1v80_27C, ss_1v71_105C and ff_1v89_m40C,
2.5 % at the slow and cold crossing and 4.6 % at the fast and hot crossing; tracking within 2.5, 4.6,
1.5, 1.2 and 12.5 mV from 0.45 to 1.25 V. The bias alone reaches 43 MHz or more at
every corner and crossing over that range, with up to 6 dB of peaking near mid-window at the cold
corners. With the stand-in ring's starve gates on vcn and vcp the path from vctrl reads 44 and
38 MHz at tt_1v80_27C, 30 and 26 MHz at ss_1v71_105C, 66 and 55 MHz at ff_1v89_m40C, 70 and
57 MHz at the slow and cold crossing and 32 and 28 MHz at the fast and hot crossing: at the slow
and hot corners the control diode and the replica node, not the amplifier, set the pole, so their share of
the ring's control gate width has to be set with the ring (the replica is four times the diodes
for that reason).

Not run
-------

Noise of the control path, mismatch of the pairs, a ring other than the stand-in. At the bottom of the
window at ss_1v71_105C and the fast and hot crossing the folding sinks sit at 0.24 to 0.25 V against
0.29 to 0.34 V of saturation voltage and the output cascode at 0.38 V against 0.49 V (operating
points of the bias alone).
