# Behavioural models

These are development models of the clock source blocks, written with ngspice B-sources, XSPICE digital code models and ideal delay lines. They are used to close the loop and to find presets and timing before the transistor blocks exist. They are not part of the IP. No IP netlist, signoff bench or signoff configuration includes them, and no figure from them may be reported as a schematic or layout result.

## Files

Every block model has exactly the ports of the transistor block, in the same order, and is named `<block>_behav`.

| File | Subcircuit | Model |
|---|---|---|
| ring.sp | ring_behav | phase accumulator with eight tanh-shaped taps, 120 ps edges at the band centre, f = 720 MHz x 1.15^-k at vctrl 0.85 V |
| bias.sp | bias_behav | ring current exponential in vctrl (Kvco/f = 0.42 /V everywhere), 1 ns pole, 10 uA on ibias |
| pulser.sp | pulser_behav | samp falls at the reference rising edge, pulse from 0.4 ns to 2.4 ns after it |
| sampler.sp | sampler_behav | clamped ramp slope buffer (2.3 mV/ps differential), 1 kOhm switches, 100 fF hold capacitors |
| gmpump.sp | gmpump_behav | 20 uS at 10 uA reference current, steered into vctrl while pulse is high |
| filter.sp | filter_behav | 100 Ohm hold switch, R 3.5 kOhm, C1 100 pF, C2 4 pF, 200 fF on vctrl, preset to mid-supply |
| divider.sp | divider_behav | XSPICE divide by 8 or 12, initial count count0 |
| pfd.sp | pfd_behav | XSPICE flip-flops, 0.3 ns reset delay, 2 ns dead zone, seen catcher |
| fllpump.sp | fllpump_behav | 5 uA up and down |
| outbuf.sp | outbuf_behav | differential-to-CMOS with a 200 Ohm driver |
| pll_core_behav.sp | pll_core_behav | the core, wired as the transistor core will be |
| loop_behav.sp | | closed-loop deck (phase steps at both ratios, cold start) |
| standoff.sp | | the loop started in lock with the FLL pump on and the divider two or three counts late |
| detector.sp | | the detector's characteristic, with the ring beating against the reference |
| loop_numbers.py | | small-signal crossover, phase margin and closed-loop bandwidth of the loop from the model values |

Every parameter is a subcircuit parameter with the nominal value as its default, so a bench can fit a model to a block bench at any corner by overriding it on the instance.

## Interface notes

The models differ from the transistor blocks in a few ways that you must keep in mind when you mix the two:

- vbn carries the ring current as a voltage (0.6 V at vctrl 0.85 V) and vbp is vdd minus vbn. A transistor bias can't drive ring_behav, and bias_behav can't drive a transistor ring.
- The XSPICE bridges in the divider and the pfd are referred to ground, so vss must be node 0.
- The tap inputs draw no current, so the ring taps are not loaded.
- The pulser's refo is low while its en is low.
- The ring's phase is held at a rest value, where every tap is at a defined level, while en is low and at the operating point. The first falling crossing of ph0 minus ph180 comes 0.3125 cycles after the ring starts.

## Loop deck

Run it from a run folder that holds the usual `.spiceinit`:

```
ngspice -b path/to/behavioural/loop_behav.sp
```

It runs three cases and writes each as a table (`wrdata`, one time column) into the current folder:

| Case | File | Start |
|---|---|---|
| ratio 12, band 1 | loop_r12_step.txt | vctrl 0.7487 V (600 MHz), reference 80 ps ahead of the lock point, FLL pump off, 2 us |
| ratio 8, band 4 | loop_r8_step.txt | vctrl 0.7816 V (400 MHz), reference 80 ps ahead of the lock point, FLL pump off, 2 us |
| ratio 12, band 1, cold | loop_r12_cold.txt | vctrl 1.0814 V (one band step, 690 MHz), FLL pump on, 25 us |

The lock voltage is set by `.ic` on both filter capacitor nodes (`xcore.xfilter.vf` and `xcore.xfilter.c1`). The lock point of these models puts the falling zero crossing of ph0 minus ph180 309.2 ps (ratio 12) or 312.4 ps (ratio 8) before the reference rising edge at 50 steps a cycle, and the deck places the first reference edge from it (parameter `lockoffset`). The divider starts with count0 = N/2, which puts the divided edge inside the pfd dead zone, so seen stays low in the phase-step cases.

A measurement script reads these signals:

| Signal | Meaning |
|---|---|
| v(ref) | reference pin, rising crossing at vdd/2 |
| v(xcore.ph0), v(xcore.ph180) | ring taps, the loop locks to the falling zero crossing of their difference |
| v(xcore.vctrl) | control voltage |
| v(xcore.up), v(xcore.dn) | passed pfd pulses, the FLL pump drive |
| v(seen) | pfd catcher |

The phase error of a reference cycle is the time from the reference rising crossing to the nearest falling zero crossing of ph0 minus ph180.

## Results

These figures come from the behavioural models with nominal values (no corner applies), trap integration at 50 steps a cycle of the ring, on this machine.

| Case | Settling to 20 ps | Final error | Simulated | CPU time |
|---|---|---|---|---|
| ratio 12, 80 ps step | 171 ns, 18.2 ps overshoot | -308.5 ps, 1.2 ps peak to peak over the last 0.5 us | 2 us | 46 s |
| ratio 8, 80 ps step | 171 ns, 17.2 ps overshoot | -312.1 ps, 1.2 ps peak to peak | 2 us | 35 s |
| ratio 12, cold start | 23.8 us (frequency within 0.1 % at 23.1 us) | -274.3 ps, 35 ps from the lock point, with the FLL pump still active | 25 us | 606 s |

At 200 steps a cycle the ratio 12 step settles at the same time and its lock point is 3.7 ps earlier on average (82 s of CPU time). The cold start ends in a standoff between the two loops, described in the failure notes of the design documentation.
