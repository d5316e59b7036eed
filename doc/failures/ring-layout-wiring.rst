Folded ring above its wiring budget
===================================

What was seen
-------------

The folded ring of ``build/dev/layout/ring.tcl`` (stages in a square, the crossing at the fold,
nodes routed locally, shields only where the sampled taps leave) is DRC clean and matches its
netlist, but each node still carries 27.3 to 30.9 fF of wiring in the kit's capacitance-only
extraction, against about 20 fF aimed at (the first drawn ring had 44 fF). Extracted against
schematic, with the bias block, band 0 runs at 0.72 to 0.75 of the schematic and band 7 at
0.88 to 0.89, at tt_1v80_27C, ss_1v71_105C and ff_1v89_m40C and at 0.5 and 1.2 V (runs
``sweep_v10`` in ``build/dev/layout/sim``, extracted, on the ring study's stand-in netlist
without its ideal wiring capacitors, since no frozen netlist was there yet).

Cause
-----

The schematic node is small: 10 fF more on every node slows the schematic ring by 8 %
(tt_1v80_27C, band 0, 1.2 V), so its node is about 110 fF, and 0.85 leaves about 15 fF for all
that the layout adds. Three parts add it, measured on the extraction at that point:

- The node wiring (22 % of the frequency when removed). About 15 to 18 fF of it lies inside
  the slices: the pairs' drain columns beside their source columns (about 3 fF to the starved
  rails), the partner node (3 fF, differential, so it counts twice), the drops between the
  pairs and the channel tracks. About 7 fF is the bank: the metal4 feed over the seven top plates
  and the metal1 line that joins the seven holders. The crossing between rows adds about 1.5 fF
  to the four nodes that cross.
- The bank's bottom plates (9.6 % when removed). Each carries 3.4 to 4.0 fF to ground, the band
  lines and the switch grounds that run under it, against one switch junction in the schematic;
  in band 0 these hang on the node through the capacitor. The kit's MIM model is area only, so
  the extraction also adds 0.5 to 0.9 fF from each top plate's edge to its bottom plate.
- The drawn devices (4.4 % with every wiring capacitor removed, before the pairs' diffusion was
  narrowed).

Attempts
--------

Each step was measured on the extraction of the same netlist:

1. Channel tap rows moved beside the pairs, thinner drops and straps: 0.8 fF less a node.
2. Each bank fed from the top of the PMOS drain instead of the channel, and each crossing taken
   from the NMOS drain straight to the next stage's gate pad: 1.5 to 2 fF less.
3. The bank moved between the PMOS pair and the PMOS starves, which reach the pair's rail on
   metal4 over it, so that the feed no longer crosses the starves: 2 fF less, 0.7 fF of it
   given back as coupling to that rail.
4. Two capacitors a row either side of the feed, their switches and holders under them: 1.5 fF
   less.
5. Links to the bottom plates moved away from the band lines, and the bank's taps cut to short
   pieces between the rows: 0.15 to 0.3 fF less a bottom plate.
6. The pairs' contacted diffusion narrowed from 0.42 to 0.3 um and the cross-coupled PMOS drawn
   as two fingers: band 0 from 0.72 to 0.735 of the schematic at tt_1v80_27C, 1.2 V.
7. Partners' tracks one pitch further apart: their coupling fell 0.2 fF, but the other pair of
   nodes came together and rose 1 fF, so the order was kept.

Not run
-------

Mismatch, start-up at the crossings and the quadrature bench on the extracted ring were not run.
A layout alone does not reach 0.85 in band 0 with this bank: it needs a larger node in the
schematic or fewer wired elements a node.
