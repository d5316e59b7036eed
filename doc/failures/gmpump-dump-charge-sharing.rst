Pump charge from the dump level
===============================

What was seen
-------------

With both hold inputs at 0.28 V and the pulser running at tt_1v80_27C, the gm pump with cascoded legs and the 100 kOhm / 100 kOhm dump divider delivered +3.0 fC a period into vctrl at 0.5 V with code 0, +7.9 fC with code 4 and +12.8 fC with code 7, against 1 fC for all injection and leakage.

Cause
-----

Between pulses each leg's output node sits at the dump level, 0.89 V from the divider. When the pulse steers the leg to vctrl, the node's own capacitance (cascode drain, switches, wiring, about 5 fF) shares its charge with vctrl, (0.89 V - vctrl) x C for each node switched, so the error grows with the code and changes sign across the window. The cascodes removed the output-resistance part of the old error but not this one.

A second fault at the low end: a pfet switch alone passes the source leg's current to vctrl at 0.5 to 0.85 V only with its source near 1.1 V (narrow pfet threshold with body effect), which squeezes the source cascode.

Fix
---

The dump node is driven by a unity-gain OTA follower of vctrl (5 uA), so a leg node carries almost no voltage step when it is switched, and the pfet mirrors get 0.3 V of drain room (cascode bias resistor 120 kOhm). The same development bench (pulser, bias and gm pump, charge averaged over three periods, not kept in the project) then gives, at tt with zero input:

| vctrl | code 0 | code 4 | code 7 |
|---|---|---|---|
| 0.5 V | +0.57 fC | +1.40 fC | +1.61 fC |
| 0.85 V | +0.71 fC | +1.56 fC | +1.56 fC |
| 1.2 V | +0.78 fC | +1.13 fC | +0.38 fC |

The spread across the window is now within 0.6 fC at each code, but a common offset of about +1.5 fC at codes 4 and 7 remains, so the 1 fC budget is still missed there.

Tried and dropped
-----------------

- Pass gates for every switch: offsets up to +4.2 fC at 0.5 V and a code 4 charge below code 3.
- A 20 uA follower with wider devices: the leg nodes sat 0.14 to 0.2 V above the dump level (pass gate drop near mid supply) and the follower's output stopped at 1.03 V with vctrl at 1.2 V; offsets reached -18.7 fC.
- 200 fF on the cascode gates: their 2.5 uA bias took about 40 ns to charge them after enable.


Still open
----------

In the detector bench (ring free-running at 588 MHz, code 4, vctrl 0.85 V, tt, a development deck not kept in the project) the zero of the charge falls at a lag of about -29 ps, where the held differential is -84 mV, against -8 mV with the pass-gate variant. The DC offset above accounts for about -16 mV of it; the rest comes with the tracking waveform and was not isolated. The lock detector's window is centred on zero held differential, so this offset eats into one side of it.
