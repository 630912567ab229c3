* run at ss, 1.98 V, -40 C, res high, cap high
.param vdd=1.98
