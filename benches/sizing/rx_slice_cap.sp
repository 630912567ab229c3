rx_slice_cap: pad and replica node capacitance of one rx_slice by a 5 fC charge step

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_slice.spice

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock held low, so both amplifiers stay in reset
vclock clock_raw 0 0
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
vpreset preset_raw 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
xpreset preset_raw 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
vpower_down pd_raw 0 0
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
vfast fast_raw 0 0
xfast fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* sensor leg at rest, so the coupling capacitor counts on the pad
rsensor 0 electrode 5k
ccouple electrode pad {coupling_100mv}

xdut vdda 0 pad clk pd fast preset up_b dn_b hit_up hit_dn rx_slice
cplate pad 0 181.6f $ plate and route, from the drawn macro's extraction (scripts/budget.py)
cwire_up up_b 0 40f
cwire_dn dn_b 0 40f

* 5 fC into each floating node in turn
ipad 0 pad pulse(0 1u 60n 0.1n 0.1n 5n 1)
iref_hi 0 xdut.xcore_ref_hi pulse(0 1u 100n 0.1n 0.1n 5n 1)
iref_lo 0 xdut.xcore_ref_lo pulse(0 1u 140n 0.1n 0.1n 5n 1)

.control
set num_threads=1
save v(pad) v(xdut.xcore_ref_hi) v(xdut.xcore_ref_lo)
tran 0.05n 180n

* node voltages before and after each step
let pad_before = -999
let pad_after = -999
let hi_before = -999
let hi_after = -999
let lo_before = -999
let lo_after = -999
meas tran pad_before find v(pad) at=59n
meas tran pad_after find v(pad) at=90n
meas tran hi_before find v(xdut.xcore_ref_hi) at=99n
meas tran hi_after find v(xdut.xcore_ref_hi) at=130n
meas tran lo_before find v(xdut.xcore_ref_lo) at=139n
meas tran lo_after find v(xdut.xcore_ref_lo) at=170n
let missing = 0
if pad_before lt -900 or pad_after lt -900
  let missing = missing + 1
end
if hi_before lt -900 or hi_after lt -900
  let missing = missing + 1
end
if lo_before lt -900 or lo_after lt -900
  let missing = missing + 1
end
if missing gt 0
  echo "rx_slice_cap: a measure found nothing on $&missing of the three nodes"
  quit 1
end

* A node that did not rise with its charge was held by a gate, and its figure would mean nothing.
let pad_step = pad_after - pad_before
let hi_step = hi_after - hi_before
let lo_step = lo_after - lo_before
if pad_step le 0 or hi_step le 0 or lo_step le 0
  echo "rx_slice_cap: a node did not rise with its charge"
  quit 1
end

* capacitances and ratios
* Each pulse carries 1 uA for 5 ns plus half of each 0.1 ns edge.
let charge = 1e-6*5.1e-9
let pad_ff = charge/pad_step*1e15
let ref_hi_ff = charge/hi_step*1e15
let ref_lo_ff = charge/lo_step*1e15
let ratio_hi = 2*ref_hi_ff/pad_ff
let ratio_lo = 2*ref_lo_ff/pad_ff
echo "pad_ff = $&pad_ff"
echo "ref_hi_ff = $&ref_hi_ff"
echo "ref_lo_ff = $&ref_lo_ff"
echo "ratio_hi = $&ratio_hi"
echo "ratio_lo = $&ratio_lo"
.endc

.end
