Loop gain too high at the fast corner in band 7
===============================================

What was seen
-------------

After the ring was resized for the slow corner (failure note on the extracted ring), gain table run 3 put
400 MHz at ff_1v89_m40C in band 7 near vctrl 0.61 V, low in the control window where Kvco/f is about
2.7 /V. With the gm pump at its lowest code the model read a bandwidth of 9.33 MHz and a phase margin of
43.8 degrees there (the specification asks 1.5 to 3 MHz and 50 degrees). Before the drawn ring the same
case read 5.62 MHz and 52.7 degrees.

Cause
-----

The ring's speed at the fast corner rose with the resizing for the slow corner, and band 7, the slowest,
is still too fast at ff_1v89_m40C to place 400 MHz near mid-window. The gain code cannot go below one
output leg.

Tried
-----

A bank 2.2 times larger (capacitors 5.05, 7.2 and 6.9 by 15.2 um) moved the fast corner's 400 MHz lock
point to about 0.84 V in scaled scratch runs, but the drawn ring with it reached only 637.1 MHz at
ss_1v71_105C and did not start at 0.5 V in bands 1, 3 and 4 at that corner. It was not taken. A gm pump
code below one leg, or a ring whose speed spreads less over the corners, is the remaining remedy.
