Band search ranked on one window, and a count that wraps
=======================================================

What was seen
-------------

On the logic bench (development run of ``signoff sim signoff/pll.toml logic`` on the tree before this
change, model plant with the parameter files of the last gain-table run) the cold start at ss_1v71_105C
ratio 8 ended in cal_fail. The FLL never went quiet in its two timeouts (768 periods), because the search
had kept band 5, which the plant puts at 30.6 counts at the preset level and 31.8 at the pumps' highest
vctrl, so it cannot reach 400 MHz. Band 4 reads 33.1 counts and locks. One window of 32 reference cycles
read 34 for band 4 and 31 for band 5, so the single-window error picked band 5.

At ff_1v89_m40C ratio 8 the plant puts bands 0 to 4 at 61.4 to 85.7 counts at the preset level, and a ring
6 % faster puts all five above 64 (800 MHz). The 6-bit count wrapped there.

Cause
-----

The search ranked each band on one quantised window, and a count of 32 plus or minus 1 cannot tell a band
that will reach the target from one that tops out just below it. The preset level sits near the top of
every band, where the tuning is flat, so a band that reads below 32 at preset seldom reaches 32 at all.
The Gray counter and window count were 6 bits wide.

Fix
---

The Gray counter, its synchroniser and the window count are 8 bits wide, good to 3.2 GHz at ratio 8, and
the COUNT register reads all eight bits. The search adds up four windows for each trial (target 128) and
gives a trial that reads below the target a penalty of one count a window, so a near tie goes to the band
at or above 32. The search takes 470 reference cycles with preset, against 182 before.

On the logic bench after the change (development run ``build/dev/logic/final``) the ss_1v71_105C ratio 8
cold start keeps band 4 and locks after 763 periods. The fast-ring case at ff_1v89_m40C ratio 8 (tuning
times 1.06) reads 65 counts for band 4 and keeps band 7. The FLL then hands off four times, but lock is
never claimed because inwin stays low at the lock point at that corner (the note on the logic bench cases
at the fast corner), so the case stays a listed miss. All figures are from the model plant.
