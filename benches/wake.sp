wake: four wake-ups of rx_macro and rx_ctrl, each followed by alternating data

.include $ROOT/benches/coupling.inc
.include $ROOT/benches/wake_stimulus.inc
.include $ROOT/circuits/rx_macro.spice

* controller with its bridges and output buffers
* The 300 ps d_cosim delay stands for the flops' clock to output, in place of the 1 ns default.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl"] delay=300p
.include $ROOT/benches/ctrl_host.inc

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock, gated low while stopped, reset and sleep through kit cells
vclock clock_raw 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)
xgate clock_raw clock_enable 0 0 vdig vdig clock_gated sky130_fd_sc_hd__and2_2
xclk clock_gated 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
vreset reset_raw 0 pwl(0 0 20n 0 20.2n {vdd})
xreset reset_raw 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2
xsleep sleep_raw 0 0 vdig vdig sleep sky130_fd_sc_hd__buf_2

* sensor legs
rsensor0 sensor electrode0 5k
rsensor1 sensor electrode1 5k
rsensor2 sensor electrode2 5k
rsensor3 sensor electrode3 5k
ccouple0 electrode0 pad0 {coupling_100mv}
ccouple1 electrode1 pad1 {coupling_100mv}
ccouple2 electrode2 pad2 {coupling_100mv}
ccouple3 electrode3 pad3 {coupling_100mv}

xdut vdda 0 pad0 pad1 pad2 pad3 clk pd fast preset up dn hit_up0 hit_up1 hit_up2 hit_up3
+ hit_dn0 hit_dn1 hit_dn2 hit_dn3 rx_macro
xctrl clk rst_n sleep up dn pd fast preset data valid ready err vdig rx_ctrl_host

* loads
* The bridge inputs load nothing, so 20 fF stands for the controller's input and wire.
cup up 0 20f
cdn dn 0 20f
chit_up0 hit_up0 0 5f
chit_up1 hit_up1 0 5f
chit_up2 hit_up2 0 5f
chit_up3 hit_up3 0 5f
chit_dn0 hit_dn0 0 5f
chit_dn1 hit_dn1 0 5f
chit_dn2 hit_dn2 0 5f
chit_dn3 hit_dn3 0 5f
cdata data 0 10f
cvalid valid 0 10f
cready ready 0 10f
cerr err 0 10f

.control
set num_threads=1
* trtol 2 with steps of at most 1 ns: within 0.02 ns and 0.03 mV of finer steps (design notes)
option trtol=2
set wr_singlescale
set wr_vecnames
save v(clk) v(sleep) v(sensor) v(data) v(valid) v(err) v(pad0) v(xdut.xslice0.xcore_ref_hi) v(xdut.xslice0.xcore_ref_lo) v(xdut.xslice0.vmid)
tran 0.1n $&stop 0 1n

* pad, replicas and vmid of one slice at the end of the long sleep
let failures = 0
let pad_slept = -999
let ref_hi_slept = -999
let ref_lo_slept = -999
let vmid_slept = -999
meas tran pad_slept find v(pad0) at=$&slept
meas tran ref_hi_slept find v(xdut.xslice0.xcore_ref_hi) at=$&slept
meas tran ref_lo_slept find v(xdut.xslice0.xcore_ref_lo) at=$&slept
meas tran vmid_slept find v(xdut.xslice0.vmid) at=$&slept
if pad_slept lt -900 or ref_hi_slept lt -900 or ref_lo_slept lt -900 or vmid_slept lt -900
  echo "wake: a level at the end of the long sleep is missing"
  let failures = failures + 1
end

* wake times are measured from these by mikpad.post
wrdata wake.dat v(clk) v(sleep) v(sensor) v(data) v(valid) v(err)

echo "pad_slept_v = $&pad_slept"
echo "ref_hi_slept_v = $&ref_hi_slept"
echo "ref_lo_slept_v = $&ref_lo_slept"
echo "vmid_slept_v = $&vmid_slept"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
.endc

.end
