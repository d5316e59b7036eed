* run at tt, 1.71 V, 105 C
.temp 105.0
.param vdd=1.71
