.include rx_slice.spice
.include and_tree.spice

.subckt rx_macro vdda vssa pad0 pad1 pad2 pad3 clk pd fast preset up dn hit_up0 hit_up1 hit_up2 hit_up3
+ hit_dn0 hit_dn1 hit_dn2 hit_dn3

xslice0 vdda vssa pad0 clk_s pd fast preset up_b0 dn_b0 hit_up0 hit_dn0 rx_slice
xslice1 vdda vssa pad1 clk_s pd fast preset up_b1 dn_b1 hit_up1 hit_dn1 rx_slice
xslice2 vdda vssa pad2 clk_s pd fast preset up_b2 dn_b2 hit_up2 hit_dn2 rx_slice
xslice3 vdda vssa pad3 clk_s pd fast preset up_b3 dn_b3 hit_up3 hit_dn3 rx_slice

xtree vdda vssa clk pd up_b0 up_b1 up_b2 up_b3 dn_b0 dn_b1 dn_b2 dn_b3 clk_s up dn and_tree

.ends rx_macro
