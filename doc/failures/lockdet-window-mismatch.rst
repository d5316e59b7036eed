Lock window against the pump's zero under mismatch
==================================================

What was seen
-------------

With the geometric-code pump (failure note on the gm pump gain code) and the present window comparators, the window was measured on the lock detector alone, its held difference ramped by 3 mV a period about a common mode of 0.3 V, the sampling clock and latch pulse through kit buffers with the pulser's timing (pll/blocks.py window_edges, schematic, build/dev/gmlock/try):

============ ========== ========== ========== ======================
corner       low edge   high edge  centre     pump zero, code 4 (DC)
============ ========== ========== ========== ======================
tt_1v80_27C  -118.1 mV  +118.9 mV  +0.4 mV    +0.03 mV
ss_1v71_105C -115.1 mV  +115.9 mV  +0.4 mV    -1.77 mV
ff_1v89_m40C -127.1 mV  +127.9 mV  +0.4 mV    +1.67 mV
============ ========== ========== ========== ======================

Without mismatch the window's centre lies within 2.2 mV of the pump's static zero at the three corners, inside the 15 mV wanted, because both now sit near zero held difference.
The edges are quantised to the 3 mV ramp step, so each centre is good to about 1.5 mV.
Under mismatch the pump's own DC zero spreads by tens of millivolts (seeds 2, 3 and 4 at tt gave -21.0, -22.5 and +10.9 mV on the old pump; three of six seeds had none within +-60 mV), so no comparator that does not carry the pump's own current can stay within 15 mV of it.

Cause
-----

The pump's zero under mismatch is set by its tails and mirrors, not its input pair: with 80 kOhm of degeneration and 10 uA a side, a current error of 1 % between the mirrors moves the zero by about 9 mV.
On the geometric-code pump with the present window (tt, DC and the window deck, mismatch seed 2, build/dev/gmlock/try), the window ran from -88.1 to +145.9 mV, its centre +28.9 mV against the pump's zero of -16.0 mV at code 4, 44.9 mV apart; seed 3 gave a pump zero of -8.6 mV, and its window run did not finish.

A replica of the input stage with its own devices shares the pump's corner behaviour but none of that random error, so it can centre the window on the pump's systematic zero only.

Fix
---

Not made. The window comparators are still the four-input clocked comparators on the reference divider; the replica of the input stage was not built in the time of this attempt.
A window that follows the pump under mismatch needs the pump's own mirror currents (the lock detector taking the pump's mirror gates, which adds ports to both blocks and the core), or a pump whose random zero is itself small (less current per unit of transconductance).

Not run
-------

No replica was drawn or simulated. The window under mismatch was measured only by the short decks named in the report of this attempt, not by the detector bench with --samples 10.
