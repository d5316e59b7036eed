* run at tt, 1.89 V, 105 C
.temp 105.0
.param vdd=1.89
