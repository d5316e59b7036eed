* run at tt, 1.71 V, -40 C
.temp -40.0
.param vdd=1.71
