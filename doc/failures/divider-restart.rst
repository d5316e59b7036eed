Divider restart after enable
============================

Case checked
------------

Every stage's output node is pulled high by an en-gated pfet and the tap buffer's nand holds the clock low while en is low, so the stages are in a known state when the clock stops.

Run
---

Ring stand-in at 600 MHz, ratio 12, tt_1v80_27C, en low for 40 ns and raised at 17 phases across one input period: the output stays at 0 V while en is low (at most 4 uV) and the first high pulse after en is 6.721 ns wide, as in steady state, at every phase. The first rising edge comes 6.5 to 8.0 ns after en, depending on where en falls within the input period. The schematic was left unchanged.
