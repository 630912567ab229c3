* written by hand for the wiring tests: four pads, their plates to vssa, pair and clock coupling
.subckt rx_macro vdda vssa pad0 pad1 pad2 pad3 clk
C0 pad0 vssa 180f
C1 pad1 vssa 181.5e-15
C2 pad2 vssa 0.18p
C3 pad3 vssa 180f
C4 pad0 pad1 1.2f
C5 pad1 pad2 1.6f
C6 pad2 pad3 1.1f
C7 pad3 pad0 0.9f
C8 pad2 xtree_up_x 0.3f
C9 pad0 clk 0.1f
C10 pad0 pad0 5f
+
.ends
