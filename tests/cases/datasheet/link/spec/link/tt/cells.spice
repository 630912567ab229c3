* The cells of bench link
* rx_slice, extracted by Magic
.subckt rx_slice vdda vssa pad
.ends rx_slice
* ladder
.subckt ladder vdda vssa
.ends ladder
