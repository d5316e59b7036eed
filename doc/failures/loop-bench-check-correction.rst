Transistor check that judged the filter's ripple
================================================

What was seen
-------------

Once the ring decks matched the ring in the whole core, development runs of ``signoff sim
signoff/pll.toml loop`` at tt_1v80_27C and ss_1v71_105C ratio 12 printed ``locked = 0``. The settling
runs locked, but the ten-period check read a mean lag of +15.8 ps against a mean vctrl step of -0.104 mV
at tt_1v80_27C, the wrong sign. Before the mend the same check had passed only because the ring in the
core ran about 3000 ppm fast, so its lag walked to -519 ps and every step followed it.

Cause
-----

The check read vctrl half a period after each sample. At that instant C2 still carries a share of each
pulse that R has not yet passed to C1 (R C1 C2 / (C1 + C2) is about 13.5 ns against the 20 ns period), so
the step between two reads is the new pulse's charge plus the decay of the last one's share. With the
ring starting 40 ps late the pulses shrink as the lag closes, and the decay outweighs them. The lag's walk
that the check printed also held the loop's own pull-in, not only the ring's offset.

Fix
---

The check reads the filter's charge, C1 v(C1) + C2 v(C2) over C1 + C2 with C1 and C2 from the filter
simulated at the corner, whose step is exactly the period's net charge. It starts the ring 100 ps late, so
the mean lag over the judged periods stays clear of the lock point's own offset. ``check_drift_ppm`` is
the lag's walk less the walk that Kvco times each period's mean vctrl makes, which leaves the ring's own
offset; the raw walk is printed as ``check_walk_ppm``. At tt_1v80_27C ratio 12 the check then read +26.3
ps and +0.017 mV over periods 2 to 8, a correction of 0.67 fC/ps against the model's 0.77 at the same lags,
a walk of -634 ppm and a ring offset of -217 ppm (development run on the current tree, extracted ring,
schematic blocks).
