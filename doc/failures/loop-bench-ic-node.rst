Held control voltage ignored by the loop bench
==============================================

What was seen
-------------

The first transistor loop run at tt_1v80_27C, ratio 12, ran at 628 MHz instead of 600 MHz and never
locked. Its log held ``Warning : IC on non-existent node - x1.vctrl, ignored``, and vctrl sat at 0.907 V
from the first reference cycle instead of the 0.781 V that the frequency search had found.

Cause
-----

The core brings vctrl out as a port, so the node is the bench's own ``vctrl`` and not ``x1.vctrl``.
ngspice ignored the initial condition with only a warning, and the filter capacitors started from the
operating point of a floating node.

Fix
---

The bench sets ``.ic v(vctrl)``, and it now fails any run whose log reports a non-existent node.
