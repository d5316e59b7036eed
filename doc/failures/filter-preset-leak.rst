Preset path leaking onto vctrl when hot
=======================================

Failing case
------------

With preset low both switches of the preset divider were off and its midpoint floated. The pfet's off-leak pulled it to about 1.7 V, so the pfet half of the off pass gate saw a gate-source voltage near zero and passed charge into vctrl. The leakage bench (benches/leak.sp, vctrl held at 0.76 V) on the former filter gives 163 pA at ss_1v71_105C and 5468 pA at ff_1v71_105C, against 50 pA for all leakage.

Fix
---

A keeper (two res_high_po, 0.5 MOhm each side, 1.8 uA) holds the divider midpoint vmid near mid-supply at all times, and a tie switch joins vctrl to vmid in preset and in hold. Both the off tie switch and the hold switch then sit between nodes inside the control window with their gates at the rails, so their channels are deeply off and only junctions leak. No node of the preset path floats: ptop and pbot hang on vmid through the divider resistors.

Run
---

benches/leak.sp with filter and the disabled fllpump: filter -24.8 pA at ss_1v71_105C and at ff_1v71_105C, +0.8 pA at tt_1v80_27C, +1.1 pA at ff_1v89_m40C. Preset from 0 V reaches 95 % of its final 0.83 V at 4.2 us at ss_1v71_105C.
