* run at tt, 1.62 V, 27 C
.param vdd=1.62
