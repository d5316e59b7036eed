First pump pulse after enable
=============================

Failing case
------------

The first pulse after en sampled hold nodes still charging from 0 V and a delay bias still settling. On the detector bench it delivered -4.2 fC and was 4.1 ns wide against 2.07 ns in lock. On the pulser alone (reference 50 MHz through a kit buffer, en 0.5 ns after a reference edge) the first pulse is 2.29 ns wide at tt_1v80_27C and 3.31 ns at ss_1v71_105C, against 2.07 ns and 2.85 ns afterwards.

Fix
---

A kit flop (dfrbp), cleared while en is low, is set by the end of the first pulse (z2b rising). Its inverted output is a third input of the output nor gate, so the first pulse after en never reaches the pump and the second, sampled after a full track phase, is the first one delivered.

Run
---

Same pulser run: the first delivered pulse is 2.136 ns wide at tt_1v80_27C (2.128 ns in steady state) and 2.94 ns at ss_1v71_105C (2.91 ns). The three series pull-ups lengthen the steady pulse from 2.07 ns to 2.13 ns at tt_1v80_27C.
