Saturated starves leave a weak latch unable to break the even state
===================================================================

What was seen
-------------

Scratch transistor netlists of the ring (no schematic), starves fed from ideal currents into diode
replicas, runs in build/dev/ringbias/scratch/study.

- Latch on its own half's rails, as in the present ring (p14.json: inverters nfet_01v8_lvt W 9.6,
  pfet_01v8_lvt W 25.6, latch 0.1 of them), ff_1v89_m40C, band 0, 490 uA a half: the ring ran for
  about 5 ns and settled with ph0, ph90, ph180 and ph270 at 1.53 V and the other taps at 0.12 V, the
  two halves of every stage equal (the even state). Latches of 0.2 and 0.3 (p15.json, p16.json) did
  not oscillate at ff_1v89_m40C at 350 and 490 uA nor at ss_1v71_105C at 490 uA.
- Latch on the other half's rails (x18.json), ss_1v71_105C, band 0, 690 uA: the even state with
  ph0 and ph180 at 0.05 V stayed through a differential kick of 25 fC. With the present enable
  scheme (stage 0 starve gates switched) bands 0 and 7 fell into it at 690 and 350 uA (f1.json,
  f4.json), and while disabled the other half's floating rail joined ph0 (1.09 V) and ph180 (0.17 V).
- Stage 0 with its latch on its own rails and series enable switches in every half stopped that
  path but not the even state (s1.json, s2.json, m50_12.json to m75_14.json).
- Pull-up starves 1.4 times the pull-down starves, latch pfet W 10 (half the inverter pfet), series
  enable switches in every half (h8.json): started at every point tried (ss_1v71_105C, tt_1v80_27C
  and ff_1v89_m40C, bands 0 and 7, 250 to 970 uA), first crossing 1 to 3 ns after enable, quadrature
  within 7 ps, but slopes of 0.59, 0.48 and 0.36 between 350, 490, 690 and 970 uA in band 0 at
  ss_1v71_105C, 0.70 to 0.52 at tt_1v80_27C.

Cause
-----

A saturated starve gives its half a fixed current, shared by the inverter device and the latch
device on that rail. In the even state the low node's inverter nfet conducts the whole pull-down
current in triode, and the latch pfet, limited by its own starve, cannot lift the node: the state
has no gain and holds. The present ring breaks it because its triode starves act as resistors,
so a latch of 0.3 can overdrive the inverter. A latch strong enough to overdrive a saturated starve
opposes every transition and costs the slope.

Fix
---

None kept. The ring schematic is not changed and no candidate was frozen.

Not run
-------

Mismatch, the fast and hot crossing for start-up, a schematic of any of these variants.
