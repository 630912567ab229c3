* The cells of bench trip
* slice_core, extracted by Magic
.subckt slice_core vdda vssa pad
.ends slice_core
* ladder
.subckt ladder vdda vssa
.ends ladder
