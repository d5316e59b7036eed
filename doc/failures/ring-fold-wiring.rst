Two-row folded ring above its wiring budget
===========================================

What was seen
-------------

The ring of ``build/dev/fold/ring.tcl`` is folded into two rows mirrored about the ground rail
(B1 A1 B0 A0 above, B2 A2 A3 B3 below), so that stage 1 drives stage 2 and stage 3 drives stage 0
straight across the rail, with nodes routed locally and shields only where the sampled taps leave.
It is DRC clean and matches ``build/xschem/ring.spice``, but each node still carries 28.9 to
31.4 fF of wiring in the kit's capacitance-only extraction (the straight row: 43.8 to 44.6 fF),
against about 20 fF aimed at. The four sampled taps carry 28.9 to 29.1 fF, the four nodes that
cross between the rows 30.9 to 31.4 fF. The area is 14212 um2 against 10004 um2.

The ring bench, extracted against schematic (``signoff sim`` of the ring bench at the three
corners, the extracted ring merged by ``layout/merge_fingers.py``):

============ ====== ====== ===== ===== ===== ===== ======= ====
corner       high   sch.   ratio low   sch.  ratio overlap sch.
============ ====== ====== ===== ===== ===== ===== ======= ====
tt_1v80_27C  937.3  1205.1 0.778 279.6 314.7 0.889 83.0    73.9
ss_1v71_105C 701.1  909.8  0.771 249.3 276.6 0.901 67.1    50.1
ff_1v89_m40C 1229.9 1562.6 0.787 297.2 338.1 0.879 90.5    85.6
============ ====== ====== ===== ===== ===== ===== ======= ====

High is band 0 at the top of the control range and low band 7 at its bottom, in MHz; overlap
in %; sch. is the schematic.

Every band row is met (band_low at most 380 MHz, band_high at least 630 MHz, overlap at least
10 %), but the top of band 0 runs at 0.77 to 0.79 of the schematic, short of 0.85. The straight
row, extracted and run the same way, reads 872.0, 653.0 and 1143.6 MHz there (0.724, 0.718 and
0.732) and 268.1, 239.9 and 283.7 MHz at the bottom of band 7 (0.852, 0.867 and 0.839).

Cause
-----

Scratch variants of the same script, extracted the same way, split the wiring of a node:

- With no bank and no feed a tap carries 21 fF and a crossing node 23 fF. Cutting the crossing
  and the receiver's stub and drop off a crossing node leaves 14 to 15 fF: the wiring of the slices
  themselves (drain columns beside the source columns, the out buses, the gate straps and the
  drops through the channel), with 2.5 fF to the tail of the driving slice and 2.4 to 3.5 fF to
  the partner node.
- The bank and its feed add 8 fF (29.1 against 21.1 fF at ph0): the feed on metal4 over the PMOS
  pair and the bank's switches and lines, the holders' metal1 tie, and 1.3 fF from the top plates'
  edges to the bottom plates.
- The metal4 crossing between the rows runs about 47 um over both NMOS sides, which cannot be
  shorter than the two NMOS starves and pairs between the channels.

Attempts
--------

1. Bank above the PMOS starve, the feed on metal4 from the node's channel track: 32.0 to 34.9 fF.
2. Bank between the PMOS pair and the PMOS starve, which reaches the pair's rail on metal4 at the
   slice's edge, clear of the capacitor plates: 29.6 to 32.5 fF, and the ring bench read the
   ratios above to within 0.005.
3. Feed taken from the top of the slice's drain drop rather than from the channel: 28.9 to
   31.4 fF (kept).
4. Crossing moved between the NMOS starve's columns (x 2.81 um in the slice): no change; moved
   beyond the starve (6.9 and 7.0 um): 1 fF more, from the longer stubs.
5. Crossing 0.3 um wide instead of 0.4 um: less than 0.05 fF.
6. Taps on channel levels 3 and 6 instead of 4 and 6: 0.25 fF less between the partners of each
   pair of taps, the totals within 0.1 fF; not drawn into the runs above.

Not run
-------

The channel pitch stays at 1.5 um, because a narrower channel moves the enable block's devices
into its supply tap. The bank with the capacitors next to the pair was not drawn. Mismatch,
start-up at the crossings and the quadrature bench on this extraction were not run. As in the
earlier folded ring, 0.85 in band 0 needs less wiring inside the slices, a larger schematic node or
fewer wired elements a node, not a different floor plan.
