model pad noise: the pad and both replica nodes held by their precharge gates

* With preset high the gates hold pad, ref_hi and ref_lo on the taps. The noise that each
* node carries when pre falls is frozen there, so its total over every frequency (the
* gate's kT/C with the ladder's own noise) is the sampled noise that the amplifiers see.

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_slice.spice
.include $ROOT/benches/model/slice_at_rest.inc

.control
set num_threads=1
* the default sparse solver, because KLU breaks .noise
noise v(pad) vsensor dec 10 1k 1T
setplot noise2
let pad_noise_uv = onoise_total*1e6
echo "pad_noise_uv = $&pad_noise_uv"
noise v(xdut.xcore_ref_hi) vsensor dec 10 1k 1T
setplot noise4
let ref_hi_noise_uv = onoise_total*1e6
echo "ref_hi_noise_uv = $&ref_hi_noise_uv"
noise v(xdut.xcore_ref_lo) vsensor dec 10 1k 1T
setplot noise6
let ref_lo_noise_uv = onoise_total*1e6
echo "ref_lo_noise_uv = $&ref_lo_noise_uv"
.endc

.end
