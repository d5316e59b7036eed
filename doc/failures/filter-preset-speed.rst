Slow preset of the integral capacitor
=====================================

What was seen
-------------
The filter preset testbench at ss_1v71_105C, starting from 0 V, reached only
0.81 V after 8 us, 95 % of its final level at 7.9 us.

Cause
-----
The preset transmission gate was W = 1 um and 2 um, several kOhm at mid
supply, in series with a 12 kOhm and 12 kOhm divider, and it charged 104 pF
through the 3.5 kOhm zero resistor.

Fix
---
The gate is now W = 4 um and 8 um and the divider 6 kOhm each side, which
draws about 100 uA only while preset is high. The same run reaches 0.81 V at
3.7 us and settles at 0.83 V.
