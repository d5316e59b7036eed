FLL pump current, nudge and disabled leakage
============================================

Failing case
------------

The former pump gave 5 uA. With zeta = (R/2) sqrt(Icp C1 kappa f_ref), R 3.5 kOhm, C1 100 pF, kappa 0.42 /V and f_ref 50 MHz, 5 uA gives a damping of 0.18; the 50 uA of the first estimate gives 0.57, still under 0.7. The pump had no nudge input.

Fix
---

A 12 uA resistor reference mirrored eight times to each side: 94.6 uA up and 94.9 uA down at tt_1v80_27C (84.7 and 85.5 uA at ss_1v71_105C, 110 and 109 uA at ff_1v89_m40C), a damping of 0.78, 0.74 and 0.84. The source changes 1 % and the sink 3 % from vctrl 0.5 V to 1.2 V. A long pfet leg on the same reference sources the nudge current through its own switch; the reference runs while en or nudge is high. When disabled, the mirror gates go to the rails and the node between each mirror and its switch goes to the far rail, so each switch on vctrl has a negative gate-source voltage. Short switches then leak less than long ones in a floating stack: with the stack alone the sink leaked 58 pA at ff_1v71_105C.

Run
---

DC sweep of vctrl 0.5 to 1.2 V at each corner: nudge 157 nA at tt_1v80_27C, 110 nA at ss_1v71_105C, 220 nA at ff_1v89_m40C, 231 nA at ff_1v71_105C; leakage with en and nudge low 1.4 pA at tt_1v80_27C and 1.6 pA at ss_1v71_105C and ff_1v71_105C (4.6 pA at vctrl 1.2 V, ff_1v71_105C).
