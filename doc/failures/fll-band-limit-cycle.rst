FLL that parks on the edge of the dead zone at ratio 8
======================================================

What was seen
-------------

On the logic bench at tt_1v80_27C and ff_1v89_m40C, ratio 8, the band search
chose band 7 and the FLL never went quiet for 64 periods. The sequencer reached
its 534-period timeout, extended once and set cal_fail after 1068 periods. The
ratio write in lock (ratio 12 to 8 at tt_1v80_27C) failed the same way. At
ratio 12, and at ss_1v71_105C ratio 8, the FLL went quiet in 127 to 387 periods.

The FLL alone on the plant at tt_1v80_27C, band 7, with the PFD pulses traced,
gave dn pulses of 550 ps after 60 periods, 388.4 ps after 100, 380.09 ps after
160 and 380.00 ps after 200, against a dead zone of 380 ps. The ring sat at
400.0000 MHz, and seen was set in each of the 1200 periods. At ff_1v89_m40C the
pulses were 323 ps after 100 periods and 292.8 ps after 120, against 280 ps.

Cause
-----

The divided edge does not hop across the zone. The FLL alone is overdamped
here, so its edge creeps up to the edge of the dead zone from outside and
stays there. Band 7 at ratio 8 locks low in the window, at 0.771 V at
tt_1v80_27C where the tuning gives about 400 MHz/V, and at 0.631 V at
ff_1v89_m40C where it gives about 1.1 GHz/V. With 95 to 109 uA, 3.5 kOhm,
103 pF and N = 8, the damping is about 1.1 at tt_1v80_27C and 2.5 at
ff_1v89_m40C. The pulse width past the zone shrinks by about 7 % a period and
tends to zero without changing sign. Each period's pulse passes the
discriminator by less than the one before, but it still passes, so seen never
stays low. The ratio 12 loops (Kvco/N lower) and ss_1v71_105C ratio 8
(65 MHz/V) are underdamped. Their edge overshoots into the zone, and the logic
sees a quiet run 57 to 125 periods after the FLL starts.

Stopping the pump once the FLL has settled does not help. With the pump off
after 100 periods at tt_1v80_27C the ring moved from 399.943 to 400.036 MHz as
C2 relaxed onto C1, and the edge drifted outwards by 1.8 ps a period. The
integral voltage always sits on the outward side, by the average drop that the
pulses cause across R.

Choice of remedy
----------------

A handoff on a steady count with the PFD firing in a bounded share of periods
was rejected. The parked FLL fires in every period, exactly as a loop still
slewing inside the count's resolution (one count is 3.1 %) does, and only the
pulse width tells them apart, which the logic does not see. Such a handoff
would also lose the bound that 64 quiet periods give, a residual error below
twice the dead zone over 64 periods (590 ppm at tt_1v80_27C), and the logic
bench rejects a handoff without those 64 quiet periods.

Shifting the FLL to a lower gain near lock was accepted. Gear shifting near
lock is an ordinary acquisition technique, the quiet criterion and its bound
stay as they were, and the two loops still never act together.

Fix
---

The sequencer gates fll_en to one period in 2^g, while the divider and the PFD
run all the time. g is 0 on every entry to the FLL. From the sixth count window
(192 periods) onwards, g rises by one at the end of each window whose count is
32 plus or minus 1 while the handoff monitor has not seen a single quiet sample
since the FLL started, up to g = 5. An underdamped FLL has entered the zone
long before the sixth window, so it keeps its full gain. Once the PFD has been
quiet for 32 periods, the pump runs every period again, so the handoff edge
turns off a running pump as in the ungated sequence.

On the logic bench (``python3 benches/logic.py``) the FLL now goes quiet after
330 periods at tt_1v80_27C ratio 8 (g = 3) and 396 periods at ff_1v89_m40C
ratio 8 (g = 4), against the 534-period timeout. The tt_1v80_27C ratio 8 cold
start locks after 615 periods, and the ratio write in lock passes. The ratio 12
and ss_1v71_105C cases keep the same sequence and timing. The ff_1v89_m40C
ratio 8 cold start now hands off and then fails on the lock detector's window,
which misses the lock point at that corner.

Limits
------

The gear lowers the damping only roughly. At ff_1v89_m40C the proportional step
of one pulse moves the edge about as far as its excursion, so the gated loop
can still settle on the edge of the zone. With the plant's tuning scaled in a
scratch bench, the ratio 8 FLL handed off at 0.9, 1.0 and 1.05 of the tuning at
tt_1v80_27C and at 0.95, 1.0 and 1.02 at ff_1v89_m40C. At 1.05 at
ff_1v89_m40C the edge entered the zone twice, stayed 23 and then 60 periods,
and parked again at g = 4. The lasting remedy is in the circuit: an FLL pump
current scaled down where Kvco/N is high (with the gain code, as the
architecture allows), for a damping near 0.7 in band 7 at ratio 8 at
ff_1v89_m40C.

With the parameters of the later gain-table run (tuning points every 0.1 V, lock-point Kvco), the
ff_1v89_m40C ratio 8 cold start again never goes quiet (1076 periods against a 538-period timeout), while
tt_1v80_27C ratio 8 still hands off and locks. The plant does not model the charge that switching fll_en
every few periods may inject into vctrl; the FLL pump's enable transient has not been simulated on
transistors. Both stand with the open item on the FLL in the pending list.
