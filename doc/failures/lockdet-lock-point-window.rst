Lock point outside the lock detector's window
=============================================

What was seen
-------------

A closed-loop run of the whole core on transistors at tt_1v80_27C, ratio 8 (band 7, gain code 0; a
development deck not kept in the project) settled within 50 ps in 160 ns and held a lag of -48.6 ps, but the
lock detector read inwin low in every reference period of its last 400 ns, so the logic never claimed lock
there. A second run, started 0.6 MHz fast, read inwin high only at -43.0 to -46.1 ps on its way to the same
point. The loop bench's transistor check, run on until settled (``signoff sim`` of the loop bench at
tt_1v80_27C, ratio 8, build/dev/loop2_tt8), showed the same: the lag settled within 5.9 ps at -99.3 ps from
the reference pin, inwin low in all eight periods read, and the detector sweeps put the static lock point
3.8 ps outside the window. The settling run with the behavioural ring passed by about 3 ps, which is why the
loop bench had not caught it.

Cause
-----

The detector bench at the same case put the lock point at -79.7 ps with code 0 and at -66.7 ps with code 4
(0.031 and 0.159 fC/ps; build/dev/det_c0 and det_c4), so the offset hardly depends on the code: it is an
offset at the pump's input, not a fixed charge. The pump pulse started 0.4 ns after the hold edge, while the
gm pump was still settling from the track phase, in which its inputs follow the slope buffer's whole swing
for 10 ns. Each pulse therefore carried part of the swing before the hold, and the pump's zero sat about 60
mV of held difference (50 ps at 400 MHz) from zero, at the lower edge of the window. Starting the pulse
later, with code 0 at tt_1v80_27C ratio 8, moved the lock point and the charge gain as follows (reference
pin to pulse start; detector bench on copies of the netlists, build/dev/varA_c0, varB_c0 and varC_c0): 0.79
ns, -79.7 ps and 0.031 fC/ps; 2.35 ns, -40.2 ps and 0.055 fC/ps; 3.79 ns, -33.3 ps and 0.079 fC/ps; 6.69 ns,
-26.9 ps and 0.106 fC/ps. The dump follower kept the pump's own output from settling: pulses at 2.35 ns and
later made the characteristic 1.19 to 1.20 times as steep as the static sweep at tt_1v80_27C or
ff_1v89_m40C, ratio 8, so the model bench's check failed there (build/dev/model_ff8_C, modelM_tt_1v80_27C
and the first gain table run), and the first sample after each step of the static sweep read up to 1.8 fC
more than the second. The follower had a 5 uA tail against some 14 uA of signal current that the unselected
legs put on the dump node (the failure note on the gm pump's dump follower). Without the lock detector in
the deck the same 1.20 was read (build/dev/modelA_nold), so its comparators were not the cause. A follower
six times as large with its input pair at L 1 drew enough channel charge from vctrl at enable to dip it by 5
mV, which moved the ring by up to 200 ps before the loop bench's first sample.

Fix
---

The pulser's pulse ramp charges from one unit instead of four, so the pulse starts about 2 ns after the hold
edge, and the dump follower has a 30 uA tail, with its input pair at L 0.5 so that it draws little charge
from vctrl at enable. With both, the loop bench puts the characteristic's zero at -28.4 ps with a slope
1.050 times the static gain at tt_1v80_27C ratio 8, and 1.099 at ff_1v89_m40C ratio 8
(build/dev/loopH_tt_1v80_27C and loopH_ff_1v89_m40C). The follower alone, with the pulse at 0.4 ns after the
hold, left the lock point at -72.5 ps (build/dev/modelG_tt). Development run 9 of the run record holds the
figures at every corner. The loop bench now runs its transistor check for 14 more periods and prints whether
quad and inwin are high over the last eight, and the distance from the static lock point to the window's
nearer edge (rows lock_flags and lock_window_margin).

Not run
-------

The standby study, ``make crossings`` and ``make drift`` were not rerun on the new pulser and pump.