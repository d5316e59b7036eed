# Arcstack sub-sampling PLL clock source

A clock source IP on SKY130 (sky130A) for a DRAM PHY test chip. It locks a four-stage differential
ring oscillator to a 50 MHz reference at 400 MHz (ratio 8) or 600 MHz (ratio 12) and gives a command
clock (0 degrees) and a quadrature strobe clock (90 degrees). The reference samples the ring directly
through a slope buffer, hold capacitors and a transconductance pump, so no divider sits in the locked
path. A frequency-locked loop (FLL: TSPC divider, dead-zone PFD, small pump) brings the ring to the right
harmonic. The supply is 1.8 V within 5 % and the temperature range is -40 to 105 C.

```
 ref ──► pulser ──samp──► sampler ◄── slope buffer ◄── ring ph0/ph180
           │  └──pulse──► gmpump ──┐                     ▲
           │                       ▼                     │ vbn, vbp
           │      fllpump ──────► vctrl ──────────► bias ┘
           │        ▲ up/dn         │ hold switch
           │        │             filter (R, C1, C2), preset
           └──────► pfd ◄── divider ◄── ring ph90/ph270
                     └── seen
                                 ring ph0/ph180 ──► outbuf ──► clk_cmd
                                 ring ph90/ph270 ─► outbuf ──► clk_dqs
```

## Results

Every figure below comes from the schematics with estimated wire loads, in the sign-off run of
`make test` on a clean clone of commit 1ba0f81 (the CI run recorded in `doc/runs.rst`). No layout is
drawn yet, and the model is not built yet.

| Row | Limit | Worst over corners | Status |
|---|---|---|---|
| band_low | at most 380 MHz | 243.0 MHz (ff_1v89_m40C) | met |
| band_high | at least 630 MHz | 751.5 MHz (ss_1v71_105C) | met |
| band_overlap | at least 10 % | 57.8 % (ss_1v71_105C) | met |
| divider_low | at most 380 MHz | 200 MHz, the lowest tested (every corner) | met |
| divider_high | at least 630 MHz | 1000 MHz, the highest tested (every corner) | met |
| power | at most 14 mW at typical | 6.63 mW (tt_1v80_27C, 600 MHz, FLL pump off) | met |
| lock_typical | locks at both ratios at typical | locked at 400 and 600 MHz | met |
| lock_corners | locks at every corner | locked at both ratios at all three corners | met |

The transistor loop starts in its held state with the reference 80 ps ahead of the lock point and runs
for 2 us. At tt_1v80_27C it settles to within 20 ps in 121 ns at 600 MHz and 101 ns at 400 MHz, with final
errors of -8.3 ps and -43.0 ps at the reference pin (plots in `doc/plots/`).

The rows not listed above are open, and `signoff/pending` gives the reason for each.

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, xschem, Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off tool. The last line that `signoff` prints is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make lock` | runs the transistor loop at the typical corner at both ratios and writes the lock transient plots to `doc/plots/` |
| `make plots` | runs the ring bench at the three corners and writes the tuning curves to `doc/plots/ring_bands.png` |
| `make test` | runs what CI runs: builds the netlists from the schematics, runs `signoff run signoff/pll.toml`, prints the pending list and runs the project's own tests |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | hand-written core above the leaves |
| `benches/` | ngspice decks and the loop bench script that `signoff` runs |
| `pll/` | measurement code of the loop bench |
| `behavioural/` | behavioural development models, never part of the IP or of sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, the inputs they use (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | architecture, design review, run records and design failure notes |
