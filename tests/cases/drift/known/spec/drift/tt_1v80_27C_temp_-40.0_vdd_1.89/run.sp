* run at tt, 1.89 V, -40 C
.temp -40.0
.param vdd=1.89
