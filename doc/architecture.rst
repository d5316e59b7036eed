Architecture as built
=====================

The clock source follows the blocks, ports and budgets of the project's architecture document, with the
helper loop handing over to the sampling loop in sequence and switched off in lock. This page records where
the built design departs from that plan and why. Figures come from the extracted ring and the other blocks'
schematics with estimated wire loads, and the runs record names the run that made each one.

Core
----

``spice/pll_core.sp`` instantiates the eleven leaf blocks with the ports of the plan's block table, the
lock detector included. Two things are added at this level.

* The core brings ``vctrl`` out as an analog test port, which the benches hold or leave open.
* Every ring tap drives three receivers of the same size (nfet W 1 um, pfet W 2 um, L 0.15 um). The taps
  that feed fewer blocks carry dummy receivers, so the eight ring nodes see the same load.

Ring and bias
-------------

Every ring pfet is ``pfet_01v8_lvt`` at L 0.35 um, the shortest length that device takes in the kit's
binned library. The starve pfets are split into two devices of W 80 um each so that no device leaves the
binned library's range, and ``make binned`` runs the ring bench on that library at typical. An off band
switch node follows its ring node through a weak pfet (L 1 um) gated by the band bit, so it no longer swings
below ground. The starves, the pair and the kick capacitors are 1.2 to 1.25 times their first sizes,
because the extracted ring ran at 0.69 of its bare schematic and missed 630 MHz at ss_1v71_105C (failure
note on the extracted ring).

The voltage-to-current stage does not meet the plan. The constant-gm reference carries about 26 % of the
ring current at mid-window at tt_1v80_27C, not 85 %, and the control pair's tails sit in triode. Kvco/f over
the lock region therefore spreads about 5:1 at every corner (0.22 to 1.07 /V at tt_1v80_27C), against the
plan's 1.3:1. Two reworks failed, for reasons given in the failure notes: no gate-input pair keeps its tail
saturated over 0.5 to 1.2 V at 1.71 V, and the ring's frequency follows its bias current only as about
I^0.45 because the starve devices work in triode. A third, a bias whose voltage-to-current gain is trimmed
by the band code, flattens Kvco/f within each corner (1.30 at worst, at ff) but doubles its level, and is
kept on a branch until the filter and gain table are redesigned for it. The bias is kept as it was, and
the gm pump's gain code takes the spread instead (below). The replica's pull-up starve is W 4 um, 1/40 of a
half-stage's pull-up starve, so that the ring's common-mode state cannot hold at start. At W 5 um the ring
did not start at ss_1v71_105C near vctrl 0.6 V in the fastest bands.

Ring layout
-----------

The ring is the one drawn block. ``layout/ring.tcl`` draws it in Magic from the kit's layers (``make
layout`` writes ``build/layout/ring.gds``), and ``signoff/ring.toml`` signs it off alone, with the top of
band 0 as its row. Every bench of ``signoff/pll.toml`` simulates its extracted netlist, which Magic
extracts with capacitance only.

The ring is a row of eight alike half-stage slices, 9 um apart, in the order A0 B0 A1 B1 A2 B2 A3 B3. Each
slice holds, from the bottom, its node's band bank, the NMOS starve and pair, a wiring channel, the PMOS
pair and the PMOS starve. Every node has its own metal3 track in the channel, between grounded shields and
as long as the row, and reaches its slices through three metal2 drops across the whole channel and one
metal4 feed to its bank. Each node therefore carries the same wiring wherever its driver and loads sit,
and the extracted node capacitances (43.8 to 44.5 fF in the drawn ring's sign-off of CI run 4) differ by
under 2 %. The enable gates, the stage 0 bias switches and
the two kick capacitors sit in a block at the left end, and the well taps sit within 15 um of every
device.

Loop filter and FLL pump
------------------------

The filter keeps R 3.5 kOhm, C1 100 pF and C2 4 pF, and the FLL pump its currents, after the model was
rerun on the extracted ring (gain table run 3 of the runs record). The gain code, filled from the model,
centres the bandwidth instead of new filter values, because the Kvco spread is larger than any one set of
values can hold. With preset low no node of the preset path floats: a resistor keeper holds the divider's midpoint near
mid-supply and a tie switch joins vctrl to it in preset and hold.

The FLL pump takes a 2-bit current code, 24, 36, 54 and 78 uA at typical (21 to 70 uA at ss_1v71_105C,
28 to 91 uA at ff_1v89_m40C), from its own column of the logic's table, which the generator fills from each
corner's lock points, so that its damping follows each band's Kvco rather than the gm code's charge-gain
spread. Its off state is the former pump's: short switches held with negative gate-source voltage, which keep
the disabled pump within a few picoamperes. The model's FLL alone goes quiet only at a damping of about 0.5 to
0.9, so the generator aims at 0.7 to 0.9 inside the plan's 0.7 to 1.5. The nudge current is about 160 nA at
typical (110 to 230 nA over corners) and flows whatever the pump's enable.

Detector and lock detector
--------------------------

The gm pump's input pair runs 20 uA a side over 20 kOhm of degeneration with standard-vt mirrors of twelve
units, so that a 1 % mirror error moves its zero by about 2.3 mV rather than 9 mV; its random zero is about
8 mV rms at typical. Its gain code still selects 1 + c equal output legs (code 0 one leg, code 7 eight legs),
an 8:1 span in even steps rather than the plan's geometric steps of at most 1.25, because a thermometer code of
repeated unit devices needs a dump follower with more headroom and larger units to hold its steps under
mismatch (pending list). Unselected legs go to a dump node that a follower holds at vctrl, so switching a
leg shares no charge with vctrl. The follower has a 30 uA tail, because the unselected legs put their
whole signal current on the dump (about 14 uA at 150 mV of held difference), and a 5 uA follower let the
dump wander so that each pulse depended on the periods before.

The pump pulse starts about 2 ns after the hold edge. During the track phase the pump's inputs follow the
slope buffer's whole swing, and a pulse that starts 0.4 ns after the hold still carries part of it: the
pump's zero then sat some 50 ps from zero held difference at 400 MHz, whatever the gain code, and the
lock point fell outside the lock detector's window (failure note on the lock point outside the window).
A later pulse settles further but bent the characteristic at the fast corner.

The lock detector's window comparator is centred on zero held difference, and the gm pump's zero sits
close to it at every corner. The loop bench prints the distance from the static lock point to the window's
nearer edge (lock_window_margin, at least 25 ps) and runs the whole core on until it has settled, where quad
and inwin must read high in each of the last eight periods (lock_flags). Under mismatch the window and the
pump's zero still move apart, because the window is not yet a replica of the pump's input stage (pending
list).

The pulser's hold ramp charges its capacitor through a resistor of the slope buffer's own material rather
than from a current source, so the reference path tracks the tap path's resistor-capacitor delay over the
corners; the two match within 27.4 ps at every corner, ratio and crossing.

The pulser blanks its first pump pulse after enable with a kit flop, and the PFD releases its phase flops
only at the first falling reference edge after the divider's first edge.

Gain table
----------

The logic's table gives one code for each band and ratio. The model fills it from the band that the search
picks at each of the three corners, with the lock point and 0.15 V of drift either side. Because the ring's
Kvco/f is not flat, one band can serve two corners with different gains. On the extracted ring band 7
serves tt_1v80_27C and ff_1v89_m40C at ratio 8 and ff_1v89_m40C at ratio 12, and at ff_1v89_m40C ratio 8
400 MHz sits so low in band 7 that even code 0 gives 12.4 MHz at the lock point in the model (development run 9; failure note on the fast
corner's band 7). Among the codes that keep at least the specification's 1.5 MHz at every lock point of a
band, the table takes the one with the least worst ratio of bandwidth to target over the drift points, so a
band that is steep below its lock point cannot leave the lock point too slow to settle (failure note on the
gain code at the fast corner). The FLL timeout is the model's worst FLL settling with margin, but never
shorter than the logic's pump gear schedule plus one count window (384 reference cycles), because the model's
FLL runs without the gear. The relock timeout is twice the model's worst relock plus the lock monitor's 128
cycles, because it runs until lock is claimed. The same generator fills the FLL pump's code column.

Logic
-----

The plan keeps fll_en high through the FLL's acquisition. The sequencer instead gates the FLL pump to one
reference period in 2^g (g from 0 to 5), while the divider and the PFD run every period. g is 0 on each
entry to the FLL and rises by one at the end of each count window from the sixth on, while the count is
32 plus or minus 1 and the PFD has not yet been quiet once; after 32 quiet periods the pump runs every period
again, so the handoff still turns off a running pump. The reason is in the failure note on the FLL at
ratio 8: in band 7 the FLL alone is overdamped, its divided edge parks just outside the dead zone and the PFD
never goes quiet. The gear lets tt_1v80_27C ratio 8 hand off; at ff_1v89_m40C it does not yet, and a pump
current scaled with Kvco/N would be the circuit's remedy.

The logic bench's plant stops vctrl 0.2 V from either rail, where the pumps' output devices leave
saturation, so a band that falls short makes the FLL time out and step the band.

Loop bench
----------

The whole transistor core runs at about 0.7 s of CPU a nanosecond here, so a 2 us closed-loop run would take
about 24 minutes of CPU a corner, over 30 minutes on a machine three times slower. The loop bench therefore
uses the specification's two-run method. The settling run keeps the transistor bias, pulser, sampler, gm pump,
lock detector, filter and disabled FLL pump, and replaces the ring by a behavioural oscillator fitted at the
same corner: its frequency follows the parabola through the ring-alone search's three points, and its four
taps replay the ring's own tap waveforms as seven-harmonic Fourier fits. The transistor check runs the whole
core for ten reference periods from the lock vctrl with the ring a little late, and passes when every period
holds exactly N ring cycles and each period's vctrl step follows the lag with the sign that corrects it.
``locked`` needs both runs. The check then runs 14 periods more, and over the last eight, once the lag has
settled within 20 ps, the lock detector's quad and inwin must read high as the logic samples them. The
settling run's behavioural ring has no kickback, so its lock point can differ from the whole core's by tens
of picoseconds, and only the whole core judges the lock flags.

The settling run lasts as long as settling needs: it pauses every 0.25 us from 1 us after the detector's
enable and ends once the ring's lag has moved by less than 0.25 ps over the last 0.5 us and by less than
0.5 ps over the window before, or at 3 us. The lock test then judges the last 0.5 us of what was run.

Model bench
-----------

The model bench measures only what its rows need: the lock point with its Kvco from tuning points 30 mV
apart, the detector's static sweep and whole-period characteristic, the filter with its droop, the FLL pump's
nudge, and at ss_1v71_105C the noise. The FLL's settling, which needs every band's tuning, the PFD's dead
zone and the divider's delay, sets the logic's band-step timeout and is run only by ``make gain-table``,
which asks the same bench for those inputs. A fault aimed at a gain row therefore reruns the short bench.

Every ngspice run uses the KLU solver, except the .noise runs, which ngspice supports only with its sparse
solver.

