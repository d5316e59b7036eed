# Arcstack sub-sampling PLL clock source

A clock source IP on SKY130 (sky130A) for a DRAM PHY test chip. It locks a four-stage differential
ring oscillator to a 50 MHz reference at 400 MHz (ratio 8) or 600 MHz (ratio 12) and gives a command
clock (0 degrees) and a quadrature strobe clock (90 degrees). The reference samples the ring directly
through a slope buffer, hold capacitors and a transconductance pump, so no divider sits in the locked
path. A frequency-locked loop (FLL: TSPC divider, dead-zone PFD, small pump) brings the ring to the right
harmonic and is switched off in lock, and a lock detector at the sampler tells lock and slips. The
supply is 1.8 V within 5 % and the temperature range is -40 to 105 C. The ring and its band bank are drawn
in Magic, and every bench simulates the extracted ring.

```
 ref ──► pulser ──samp──► sampler ◄── slope buffer ◄── ring ph0/ph180
           │  └──pulse──► gmpump ──┐                     ▲
           │                       ▼                     │ vbn, vbp
           │      fllpump ──────► vctrl ──────────► bias ┘
           │        ▲ up/dn         │ hold switch
           │        │             filter (R, C1, C2), preset
           ├──────► pfd ◄── divider ◄── ring ph90/ph270 ──► div_clk ──► logic
           │         └── seen ──► logic
           └──samp──► lockdet ◄── ring ph90/ph270, hold ──► quad, inwin ──► logic
                                 ring ph0/ph180 ──► outbuf ──► clk_cmd
                                 ring ph90/ph270 ─► outbuf ──► clk_dqs
```

## Results

The [datasheet](doc/datasheet.rst) gives the IP's pins, registers, modes, power by block and area. Every
figure below comes from CI run 9 of the run record (`make test` on a clean clone of commit dec6623), which
read every row as the development run on the same tree did. The
model's bandwidth and margin come from the sampled loop, the worst over the lock vctrl plus or minus 0.25 V
with the gain table's code, and its detector characteristic passes a check against the static sweep before
the model uses it. The ring is drawn: its rows and every bench of the loop simulate the extracted ring
(extracted), the other blocks are schematics with estimated wire loads (schematic), and the model is fed by
block simulations of the same corner in the same run (model). The rows marked open stand in
`signoff/pending` with their reasons.

| Row | Limit | Worst over corners and ratios | From | Status |
|---|---|---|---|---|
| band_low | at most 380 MHz | 283.7 MHz (ff_1v89_m40C) | extracted | met |
| band_high | at least 630 MHz | 653.0 MHz (ss_1v71_105C) | extracted | met |
| band_overlap | at least 10 % | 69.0 % (ss_1v71_105C) | extracted | met |
| ring_band_high (drawn ring alone) | at least 630 MHz | 652.1 MHz (ss_1v71_105C), DRC clean, LVS match | extracted | met |
| divider_low, divider_high | 380 to 630 MHz | 200 to 1500 MHz, the whole tested span | schematic | met |
| static_phase_error_corners | within 100 ps | -37.5 ps (ss_1v71_105C, ratio 8) | extracted ring, schematic detector | met |
| static_phase_error | within 100 ps under mismatch | -52.1 to +10.9 ps over twenty samples (ratio 8: -52.1 to -23.5 ps) | extracted ring, schematic detector | met |
| reference_spur | at most -35 dBc | -38.7 dBc (tt_1v80_27C, ratio 12) | extracted ring, schematic detector | met |
| power | at most 14 mW at typical | 8.04 mW (600 MHz, helper off) | extracted ring, schematics | met |
| bandwidth | 1.5 to 3 MHz | 0.32 to 13.36 MHz over the lock vctrl plus or minus 0.25 V (1.97 to 12.40 MHz at the lock points), sampled loop | model | open |
| phase_margin | at least 50 degrees | 17.8 to 46.0 degrees over the lock region (54.5 to 64.5 at the lock points) | model | open |
| jitter | at most 12 ps at the slow corner | 10.35 ps (600 MHz), 10.95 ps (400 MHz), estimated | model | met |
| relock | at most 2 us | 0.62 to 1.54 us | model | met |
| lock_typical, lock_corners | locked | locked at every corner and ratio, from 0.6 MHz and 300 ps off | settling run and transistor check | met |
| lock_flags (own row) | quad and inwin high once settled | high in each of the last eight periods at every corner and ratio | transistor check | met |
| lock_window_margin (own row) | at least 25 ps | 26.0 ps (ff_1v89_m40C, ratio 8) to 63.0 ps | extracted ring, schematic detector | met |
| check_drift (own row) | within 500 ppm | -140 to +200 ppm, but +1079 ppm at ff_1v89_m40C ratio 8 | transistor check | open |
| check_agreement (own row) | at most 20 % | 6.9 to 98.1 % | transistor check against model | open |
| model_agreement | at most 20 % | 9.5 to 70.7 % from the same first sample | settling run against model | open |
| logic_bench | no failure | 18 of 103 cases fail | logic bench on the model | open |
| logic_calibration_failure | cal_fail set | set | logic bench on the model | met |
| logic_reset | no unknown output | 0 | Icarus reset test | met |
| flow_setup | no negative slack, 5 % derate | 1.604 ns (slow corner) | OpenROAD flow | met |
| flow_hold | no negative slack, 5 % derate | 0.116 ns (fast corner) | OpenROAD flow | met |
| flow_routing | no violation | 0 (detailed router, antenna and the flow's DRC) | OpenROAD flow | met |
| flow_derate | at least 5 % | 5 % early and late on cells and nets | OpenROAD flow | met |
| jitter_stretch (stretch) | at most 10 ps | 10.95 ps (ss_1v71_105C, 400 MHz), estimated | model | open |
| quadrature_spacing (stretch) | at most 15 ps under mismatch | 8.65 ps (1.16 to 8.65 over ten samples) | extracted | met |
| kvco_flatness (own row) | at most 1.3 | 14.1 to 15.6 | extracted | open |
| ring_current_slope_low, _high (own rows) | 0.8 to 1.1 | 0.46 to 1.45 | extracted | open |
| ring_preset_within_divider (own row) | at most 1350 MHz | 1083.9 MHz (ff_1v89_m40C) | extracted | met |
| gm_code_step, gm_code_span (own rows) | at most 1.25, at least 4.5 | 2.00, 7.91 | schematic | open, met |
| gm_zero (own row) | within 10 mV | +11.07 mV (ff_1v89_m40C), -9.10 mV (ss_1v71_105C) | schematic | open |
| lockdet_window_centre (own row) | within 15 mV | -9.6 mV (ff_1v89_m40C) | schematic | met |
| lockdet_window_centre_mismatch (own row) | within 15 mV under mismatch | -59.6 to +43.8 mV, nine of ten samples outside | schematic | open |
| fll_damping_low, _high (own rows) | 0.7 to 1.5 | 0.75 to 1.03 in the searched band | model | met |
| pfd_dead_zone (own row) | 0.25 to 0.6 ns | 0.28 to 0.38 ns | schematic | met |
| pfd_start_branch (own row) | short branch | short branch with either edge first | schematic | met |
| vctrl_leakage (own rows) | within 50 pA | -23.8 pA at 105 C and at the fast-hot crossing | schematic | met |

The ring and its band bank take 10004 um2 (LVS of the drawn ring). The lock figures come from the
specification's two-run method: a settling run with a behavioural ring fitted at the corner and the
transistor detector, lock detector and filter, and ten reference periods of the whole transistor core, which
then runs on until settled so that the lock detector's flags are read on transistors; each is named in the
run record. The jitter figure is an estimate from the ring's impulse sensitivity and device
noise from `.noise`, because ngspice devices are silent in transient. The relock row's transistor
counterpart, standby exit on the whole core at tt_1v80_27C and 600 MHz, relocks in 980 ns (standby study,
`doc/standby.rst`, run before the present gm pump, pulser and gain table). The whole IP takes about 0.12 mm2, of which the filter's capacitors most (datasheet).
CI run 10 took 69.6 minutes of wall time and 388.4 core-minutes of CPU on eight cores, over the specification's aim of 30 minutes and the project's budget of 150; both stand in the pending list.

![Ring layout](doc/plots/ring_layout.png)

## How it works

Cold start holds vctrl at mid-supply, searches the band with the helper's counts (four windows a trial) and sets the gm pump's
gain code and the FLL pump's current code from a table that the model fills for each band and ratio. The frequency-locked helper then
acquires alone, its pump gated to fewer reference periods while its count is right but its PFD has not
gone quiet. Once its PFD has stayed quiet for 64 reference cycles with the count at 32 plus or minus 1,
one retimed reference edge turns the helper off and the sampling loop on. The lock detector samples ph90 and
ph270 at the detector's instant: its quad output tells the stable crossing from the unstable one, and its
inwin output says that the held error is inside about 50 ps. Lock is claimed after 128 periods with both
right. While quad is wrong the FLL pump adds a small nudge current that carries the loop off the unstable
crossing. Standby holds the filter with the hold switch and keeps the band and code, and exit uses the
sampling loop alone.

| Register | Address | Fields |
|---|---|---|
| CTRL | 0 | enable, ratio12, standby, band_override, gain_override |
| BAND | 1 | override band [2:0], override gain [6:4]; reads the band and gain in use, and the FLL pump's code in bits 7 and 3 |
| STATUS | 2 | locked, calibrated, cal_fail, lost_lock (sticky, write 1 to clear), state [7:4] |
| COUNT | 3 | 8-bit count of the last window (32 at the target) |

The state field reads 0 off, 1 preset, 2 search, 3 FLL, 4 acquire, 5 locked, 6 relock, 7 hold,
8 standby, 9 wake and 10 fail. A write restarts the loop only when it changes ratio12, an override flag or
an override value that is in use.

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic, Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off tool. The last line that `signoff` prints is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make lock` | runs the loop bench at the typical corner at both ratios and writes the lock transient plots to `doc/plots/` |
| `make gain-table` | runs the model bench at every corner and ratio with its design inputs (every band's tuning, the PFD's dead zone, the divider's delay) and regenerates `rtl/gain_table.sv`, `pll/model/gain_table.json` and the logic bench's parameters in `tests/logic/params/` |
| `make binned` | runs the ring bench on the kit's binned ngspice library at typical, as a user's xschem set-up loads it |
| `make plots` | runs the ring bench at the three corners and writes the tuning curves to `doc/plots/ring_bands.png` and the ring's layout to `doc/plots/ring_layout.png` |
| `make layout` | draws the ring with Magic from `layout/ring.tcl` into `build/layout/ring.gds`, and writes the extraction that the clock source's benches simulate (parallel fingers merged) |
| `make crossings` | runs the ring, divider, PFD, leakage, quadrature and detector benches at the crossings of process, supply, temperature and passives that the sign-off corners leave out |
| `make flow` | takes the logic through the stock OpenROAD flow for sky130hd to a routed block (`flow/run.sh`) and prints its slack at the slow and fast corners, routing violations, derate, area and power (`flow/report.py`) |
| `make power-blocks` | splits the core's supply power in lock at 600 MHz at typical by block, for the datasheet |
| `make standby` | runs standby exit on the whole transistor core at typical and 600 MHz, the model over restart phase at the three corners, and the study's plot |
| `make drift` | measures the ring's drift at a fixed band and vctrl over temperature and supply, and how far the temperature may move after calibration |
| `make test` | runs what CI runs: builds the netlists and the ring's layout, runs `signoff run` on `signoff/ring.toml` (the drawn ring alone) and `signoff/pll.toml` (the clock source), prints the pending list and runs the project's own tests |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | hand-written core above the leaves |
| `layout/` | the ring's Magic script, the finger merge of its extraction and the layout plot |
| `benches/` | ngspice decks and the bench scripts that `signoff` runs (detector and spur, model and loop, logic) |
| `pll/` | measurement code of the benches, and the phase-domain model in `pll/model/` |
| `rtl/` | the control logic in SystemVerilog (top `pll_ctrl`) |
| `flow/` | the logic's OpenROAD flow script, configuration, constraints and report |
| `behavioural/` | behavioural development models, never part of the IP or of sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, the inputs they use (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet, architecture, design review, standby study, run records and design failure notes |
