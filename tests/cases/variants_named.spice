* rx_slice, extracted by Magic
.subckt rx_slice vdda vssa pad
X0 out pad vssa vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 out pad vdda vdda sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 net_12_05_34_77 vssa 3e-15
Cw1 out pad 1e-16
Cw2 out vssa 2.5e-15
Cw3 pad vssa 4.1e-15
Rfloat0 net_12_05_34_77 0 1e15
.ends rx_slice
