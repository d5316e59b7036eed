Ring phase integrating at the operating point
=============================================

What was seen
-------------

The first 100 ns run of ``loop_behav.sp`` failed gmin and source stepping
with a singular matrix at ``xcore.xsampler.bufn``, fell back to the
transient operating point, and took over ten minutes of CPU time without
reaching 2 us. An ``op`` of the core blocks (a development deck of the
behavioural models, not kept) showed the ring phase at 0.2313 cycles instead of its rest value
of 0.1875, with ph0 low where it should be high.

Cause
-----

In ngspice B-sources ``u(0)`` is 1, so the phase accumulator current gated
by ``u(time)`` was already flowing at the operating point, where ``time`` is
0. The phase node then sat on a 1e-12 S hold conductance against a current
of 0.6 A. The slope buffer ramp nodes had only 1 nS against ramp currents of
1 mA, and ``max()`` clamps put kinks into their currents, which the pivot
threshold treated as singular.

Fix
---

The start gate is ``u(time-1f)``, which is 0 at the operating point. The ring
phase and the hold capacitors get a strong conductance to their rest values
only while that gate is closed. The ramp nodes have a 1 uS leak to mid-supply
(0.02 % of the ramp current), and every clamp in the sampler and the gmpump
is a smooth tanh instead of ``max()``. The operating point now converges by
dynamic gmin stepping, and the 2 us loop run takes 46 s.
