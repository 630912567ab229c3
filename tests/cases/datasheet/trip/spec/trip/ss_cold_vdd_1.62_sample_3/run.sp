* run at ss_cold, 1.62 V, -40 C
.param vdd=1.62
