* written by hand for the wiring tests: one slice's own pad wiring
.subckt rx_slice vdda vssa pad clk
C0 pad vssa 8f
C1 pad clk 0.02f
.ends
