* run at tt, 1.98 V, 27 C
.param vdd=1.98
