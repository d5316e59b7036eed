# Arcstack sub-sampling PLL clock source

A clock source IP on SKY130 (sky130A) for a DRAM PHY test chip. It locks a four-stage differential
ring oscillator to a 50 MHz reference at 400 MHz (ratio 8) or 600 MHz (ratio 12) and gives a command
clock (0 degrees) and a quadrature strobe clock (90 degrees). The reference samples the ring directly
through a slope buffer, hold capacitors and a transconductance pump, so no divider sits in the locked
path. A frequency-locked loop (FLL: TSPC divider, dead-zone PFD, small pump) brings the ring to the right
harmonic and is switched off in lock, and a lock detector at the sampler tells lock and slips. The
supply is 1.8 V within 5 % and the temperature range is -40 to 105 C.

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

Every figure below comes from CI run 3 of the run record (`make test` on a clean clone of commit
fe0962f), on the schematics with estimated wire loads (schematic) or from the model fed by block
simulations of the same corner in the same run (model). No layout is drawn yet. The rows marked open
stand in `signoff/pending` with their reasons.

| Row | Limit | Worst over corners and ratios | From | Status |
|---|---|---|---|---|
| band_low | at most 380 MHz | 243.0 MHz | schematic | met |
| band_high | at least 630 MHz | 716.0 MHz | schematic | met |
| band_overlap | at least 10 % | 62.5 % | schematic | met |
| divider_low, divider_high | 380 to 630 MHz | 200 to 1000 MHz, the whole tested span | schematic | met |
| static_phase_error_corners | within 100 ps | -69.4 ps (tt_1v80_27C, ratio 8) | schematic | met |
| static_phase_error | within 100 ps under mismatch | -555.6 to +76.5 ps, two samples without a zero | schematic | open |
| reference_spur | at most -35 dBc | -42.5 dBc (ff_1v89_m40C, ratio 12) | schematic | met |
| power | at most 14 mW at typical | 6.91 mW (600 MHz, helper off) | schematic | met |
| bandwidth | 1.5 to 3 MHz | 1.54 to 1.65 MHz at ratio 12; 1.21 to 5.62 MHz at ratio 8 | model | open |
| phase_margin | at least 50 degrees | 52.7 degrees (tt_1v80_27C, ratio 8) | model | met |
| jitter | at most 12 ps at the slow corner | 13.0 ps (600 MHz), 16.2 ps (400 MHz), estimated | model | open |
| relock | at most 2 us | 0.90 to 1.90 us in four cases, 2.76 us and no relock in two | model | open |
| lock_typical, lock_corners | locked | locked at every corner and ratio, from 0.6 MHz and 250 ps off | settling run and transistor check | met |
| model_agreement | at most 20 % | 11.1 to 38.8 % | settling run against model | open |
| logic_bench | no failure | 4 failed cases | logic bench on the model | open |
| logic_calibration_failure | cal_fail set | set | logic bench on the model | met |
| logic_reset | no unknown output | 0 | Icarus reset test | met |
| pfd_dead_zone (own row) | 0.25 to 0.6 ns | 0.28 to 0.38 ns | schematic | met |
| pfd_start_branch (own row) | short branch | short branch with either edge first | schematic | met |
| vctrl_leakage (own rows) | within 50 pA | -23.8 pA at 105 C and at the fast-hot crossing | schematic | met |

The lock figures come from the specification's two-run method: a settling run with a behavioural ring
fitted at the corner and the transistor detector, lock detector and filter, and ten reference periods of the
whole transistor core; each is named in the run record. The jitter figure is an estimate from the ring's
impulse sensitivity and device noise from `.noise`, because ngspice devices are silent in transient. CI run 3
took 30.4 minutes of wall time and 149.1 core-minutes of CPU on eight cores.

## How it works

Cold start holds vctrl at mid-supply, searches the band with the helper's counts and sets the gm pump's
gain code from a table that the model fills for each band and ratio. The frequency-locked helper then
acquires alone, its pump gated to fewer reference periods while its count is right but its PFD has not
gone quiet. Once its PFD has stayed quiet for 64 reference cycles with the count at 32 plus or minus 1,
one retimed reference edge turns the helper off and the sampling loop on. The lock detector samples ph90 and
ph270 at the detector's instant: its quad output tells the stable crossing from the unstable one, and its
inwin output says that the held error is inside about 50 ps. Lock is claimed after 64 periods with both
right. While quad is wrong the FLL pump adds a small nudge current that carries the loop off the unstable
crossing. Standby holds the filter with the hold switch and keeps the band and code, and exit uses the
sampling loop alone.

| Register | Address | Fields |
|---|---|---|
| CTRL | 0 | enable, ratio12, standby, band_override, gain_override |
| BAND | 1 | override band [2:0], override gain [6:4]; reads the band and gain in use |
| STATUS | 2 | locked, calibrated, cal_fail, lost_lock (sticky, write 1 to clear), state [7:4] |
| COUNT | 3 | last window count |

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
| `make crossings` | runs the ring, divider, PFD and leakage benches at the slow-cold and fast-hot crossings of process, supply and temperature |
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
| `behavioural/` | behavioural development models, never part of the IP or of sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, the inputs they use (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | architecture, design review, run records and design failure notes |
