Band step missed by an FLL pinned one count short
=================================================

What was seen
-------------

In the band-step case of the logic bench (tt_1v80_27C ratio 8, band 7 searched, the ring then slowed so
that band 7 falls short of 400 MHz at the pumps' highest vctrl) the sequencer never stepped. The FLL ran
into its timeout, extended once and set cal_fail after 768 periods, although band 6 locks (development run
of ``signoff sim signoff/pll.toml logic`` on the tree before this change, model plant).

Cause
-----

The step needed the last window's count to be more than one count from 32. With vctrl pinned at the top
of the band the windows read 30 to 32, so the last one was often within one count, and the sequencer took
the extension and then failed.

Fix
---

The sequencer records, for each attempt of the FLL, whether any window read below 32, whether any read
above, and whether the PFD went quiet. At the timeout it steps the band once towards the count error when
the windows read on one side only and the PFD never went quiet. A window that reads exactly 32 sides with
neither. In the development run ``build/dev/logic/final`` the band-step case steps to band 6 and locks.
It still fails the stricter false-lock check, because the loop rings at 1.40 V in band 6 (the note on the
lock flag raised while the loop still settles). The same rule moves the loop to the next band when drift in lock pushes vctrl past the
top of its band (drift_past_band_edge, band 3 to band 2).
