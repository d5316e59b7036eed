Ring bench window too short for a slow band 0
=============================================

What was seen
-------------

``make crossings`` printed failing band figures at two crossings: the slow process at 1.71 V and -40 C,
and the fast process with high resistors and capacitors at 1.89 V and -40 C. In each, one of the 40 points
(band 0 at 0.5 V) gave no frequency.

Cause
-----

The bench times seven rising crossings of ph0 - ph180 inside a window of 7.5 cycles of a ring that it
expects at 500 MHz or more in band 0. The ring ran at 409.5 and 438.2 MHz there, so its seventh crossing came
after the window ended. An 80 ns transient of the same deck showed the ring oscillating at full swing.

Fix
---

A point whose ring started but missed its seventh crossing is run once more with twice the window. Points
that pass the first time are not rerun, so the three sign-off corners read as before. Runs of ``signoff sim``
with the ring bench at the two crossings on commit 01e875f read 186.6 to 864.4 MHz with 86.3 % overlap and
199.8 to 1106.8 MHz with 90.0 % overlap.
