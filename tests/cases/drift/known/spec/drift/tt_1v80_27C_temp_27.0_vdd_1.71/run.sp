* run at tt, 1.71 V, 27 C
.temp 27.0
.param vdd=1.71
