.include ladder.spice
.include slice_core.spice

.subckt rx_slice vdda vssa pad clk pd fast preset up_b dn_b hit_up hit_dn

xladder vdda vssa pd fast vhi vmid vlo ladder
xcore vdda vssa pad clk pd preset vhi vmid vlo up_b dn_b hit_up hit_dn slice_core

.ends rx_slice
