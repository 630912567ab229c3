* run at ss_cold, 1.98 V, -40 C
.param vdd=1.98
