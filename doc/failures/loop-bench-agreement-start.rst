Model agreement from unlike starts
==================================

What was seen
-------------

CI run 4 of the runs record put the agreement of model and settling run at 17.5 to 31.3 %, five of six
cases over the 20 % of the row. The model's step started from the lag that the bench meant to place
(250 ps) with its first pulse from the detector bench, measured at a lag near zero, while the settling
run's first sample landed a few picoseconds elsewhere and its first pulse met the full start lag. The
first pulse alone moved the model's response by 3 to 44 % of the step.

Cause
-----

The two runs did not start from the same state, so their difference measured the start, not the loop.

Fix
---

The model is run again from the settling run's own first sample, with its first pulse read from the
run: the charge that, through the model's filter, moves vctrl from its value before the first sample to
its value before the second. At tt_1v80_27C ratio 12 the first sample lay +253.2 ps from the lock point
and the first pulse was -2.19 fC, against -4.55 fC in the detector bench, and the agreement read 7.4 %
against 20.7 % from the old start (development runs on the tree of commit 12b7df5 and its changes,
extracted ring, schematic blocks). The ten-period check's correction is compared with the model's
correction at the same lags as ``check_agreement_pct``.
