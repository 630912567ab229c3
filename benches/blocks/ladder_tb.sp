ladder block testbench: taps, wake-up, precharge disturbance, power-down current

.include build/blocks/ladder/corner.spice
.include circuits/ladder.spice
.include circuits/precharge.spice

.options reltol=1e-4 vntol=1e-7
.csparam half={vdd/2}
.csparam supply={vdd}

* supplies
* the precharge gates sit on their own source so that vdda carries the ladder alone
vvdda vdda 0 {vdd}
vvslice vslice 0 {vdd}
vvdig vdig 0 {vdd}
vvssa vssa 0 0

* power-down and fast, released together at 1300 ns, fast for exactly 100 ns
vpd_raw pd_raw 0 pwl(0 {vdd} 1300n {vdd} 1300.2n 0)
vfast_raw fast_raw 0 pwl(0 0 1300n 0 1300.2n {vdd} 1400n {vdd} 1400.2n 0)
xpdbuf pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
xfastbuf fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* preset holds pre high until 3352 ns, then one pulse a 100 ns cycle from 3 ns to 52 ns
vpre_raw pre_raw 0 pwl(0 {vdd} 3352n {vdd} 3352.5n 0
+ 3403n 0 3403.5n {vdd} 3452n {vdd} 3452.5n 0
+ 3503n 0 3503.5n {vdd} 3552n {vdd} 3552.5n 0
+ 3603n 0 3603.5n {vdd} 3652n {vdd} 3652.5n 0
+ 3703n 0 3703.5n {vdd} 3752n {vdd} 3752.5n 0
+ 3803n 0 3803.5n {vdd} 3852n {vdd} 3852.5n 0
+ 3903n 0 3903.5n {vdd})
xprebuf pre_raw 0 0 vdig vdig pre sky130_fd_sc_hd__buf_2

* sensor, one edge a cycle at 75 ns, alternating
vsensor sensor_raw 0 pwl(0 0 3375n 0 3377n 1.6 3475n 1.6 3477n 0 3575n 0 3577n 1.6
+ 3675n 1.6 3677n 0 3775n 0 3777n 1.6 3875n 1.6 3877n 0)
rsensor sensor_raw sensor 5k
ccouple sensor pad 14f

* ladder, with the wire estimates on its ports
xladder vdda vssa pd fast vhi vmid vlo ladder
cwvhi vhi vssa 5f
cwvmid vmid vssa 5f
cwvlo vlo vssa 5f
cwfast fast vssa 3f

* pad and replicas
* each precharge gate adds about 6 fF of junction, so the nodes total 211 fF and 106 fF
xprepad0 vslice vssa pad vmid pre precharge
xprepad1 vslice vssa pad vmid pre precharge
cpad pad vssa 185f
xprehi vslice vssa replica_hi vhi pre precharge
creplica_hi replica_hi vssa 100f
xprelo vslice vssa replica_lo vlo pre precharge
creplica_lo replica_lo vssa 100f

.control
set num_threads=1
save v(vhi) v(vmid) v(vlo) v(pd) v(fast) v(pre) v(pad) i(vvdda)
tran 0.1n 3920n 0 1n
let failures = 0
let missing = 0

* normal operation, 2 us after release with pre held high
let tfinal = 3290e-9
let vhi_final = -1
let vmid_final = -1
let vlo_final = -1
let idd = 1
let idd_pd = 1
meas tran vhi_final find v(vhi) at=$&tfinal
meas tran vmid_final find v(vmid) at=$&tfinal
meas tran vlo_final find v(vlo) at=$&tfinal
meas tran idd avg i(vvdda) from=3190n to=3290n
meas tran idd_pd avg i(vvdda) from=1000n to=1200n
if vhi_final lt 0 or vmid_final lt 0 or vlo_final lt 0 or idd gt 0 or idd_pd gt 0
  let missing = missing + 1
end
let vhi_v = vhi_final
let vmid_v = vmid_final
let vlo_v = vlo_final
let spacing_hi_mv = (vhi_final - vmid_final)*1e3
let spacing_lo_mv = (vmid_final - vlo_final)*1e3
let spacing_target_mv = 50*$&supply/1.8
let vmid_error_mv = (vmid_final - $&half)*1e3
let idd_ua = -idd*1e6
let idd_pd_na = -idd_pd*1e9
if abs(spacing_hi_mv - spacing_target_mv) gt 1 or abs(spacing_lo_mv - spacing_target_mv) gt 1
  let failures = failures + 1
  echo "missed: spacing"
end
if abs(vmid_error_mv) gt 1
  let failures = failures + 1
  echo "missed: vmid"
end
if abs($&supply - 1.8) lt 1e-3 and idd_ua gt 8
  let failures = failures + 1
  echo "missed: supply current"
end
if idd_pd_na gt 2
  let failures = failures + 1
  echo "missed: power-down current"
end

* wake-up, measured from the buffered pd edge
let trelease = -1
let tfastrise = -1
let tfastfall = -1
meas tran trelease when v(pd)=$&half fall=1
meas tran tfastrise when v(fast)=$&half rise=1
meas tran tfastfall when v(fast)=$&half fall=1
if trelease lt 0 or tfastrise lt 0 or tfastfall lt 0
  let missing = missing + 1
end
let fast_ns = (tfastfall - tfastrise)*1e9
let wake_error_100_mv = -1
let wake_error_150_mv = -1
foreach delay 100e-9 150e-9
  let tcheck = trelease + $delay
  let value_hi = -1
  let value_mid = -1
  let value_lo = -1
  meas tran value_hi find v(vhi) at=$&tcheck
  meas tran value_mid find v(vmid) at=$&tcheck
  meas tran value_lo find v(vlo) at=$&tcheck
  if value_hi lt 0 or value_mid lt 0 or value_lo lt 0
    let missing = missing + 1
  end
  let worst = abs(value_hi - vhi_final)
  if abs(value_mid - vmid_final) gt worst
    let worst = abs(value_mid - vmid_final)
  end
  if abs(value_lo - vlo_final) gt worst
    let worst = abs(value_lo - vlo_final)
  end
  let worst = worst*1e3
  if $delay lt 120e-9
    let wake_error_100_mv = worst
  else
    let wake_error_150_mv = worst
  end
end
if wake_error_100_mv gt 1
  let failures = failures + 1
  echo "missed: wake-up at 100 ns"
end
if wake_error_150_mv gt 1
  let failures = failures + 1
  echo "missed: wake-up at 150 ns"
end

* precharge pulses after a rising and a falling sensor edge
let k = 1
let pad_step_mv = 0
let pad_offset_mv = -1
let settle_mv = -1
let residual_mv = -1
let spacing_residual_mv = -1
while k le 5
  let trise = -1
  let tfall = -1
  meas tran trise when v(pre)=$&half rise=$&k
  let next = k + 1
  meas tran tfall when v(pre)=$&half fall=$&next
  if trise lt 0 or tfall lt 0
    let missing = missing + 1
  end
  let tbefore = trise - 1e-9
  let tedge = trise - 30e-9
  let tsettle = trise + 20e-9
  let tend = trise + 47e-9
  let pad_before = -1
  let pad_edge = -1
  let vmid_before = -1
  let pad_settled = -1
  let vmid_settled = -1
  let vmid_end = -1
  let vhi_end = -1
  let vlo_end = -1
  meas tran pad_before find v(pad) at=$&tbefore
  meas tran pad_edge find v(pad) at=$&tedge
  meas tran vmid_before find v(vmid) at=$&tbefore
  meas tran pad_settled find v(pad) at=$&tsettle
  meas tran vmid_settled find v(vmid) at=$&tsettle
  meas tran vmid_end find v(vmid) at=$&tend
  meas tran vhi_end find v(vhi) at=$&tend
  meas tran vlo_end find v(vlo) at=$&tend
  let offset = pad_before - vmid_before
  let step = pad_before - pad_edge
  let pad_left = pad_settled - vmid_settled
  if pad_before lt 0 or pad_edge lt 0 or vmid_before lt 0 or pad_settled lt 0 or vmid_settled lt 0 or vmid_end lt 0 or vhi_end lt 0 or vlo_end lt 0 or tend gt tfall
    let missing = missing + 1
  end
  if k eq 1 or abs(step)*1e3 lt pad_step_mv
    let pad_step_mv = abs(step)*1e3
  end
  if abs(offset)*1e3 gt pad_offset_mv
    let pad_offset_mv = abs(offset)*1e3
  end
  if abs(pad_left)*1e3 gt settle_mv
    let settle_mv = abs(pad_left)*1e3
  end
  if abs(vmid_end - vmid_final)*1e3 gt residual_mv
    let residual_mv = abs(vmid_end - vmid_final)*1e3
  end
  let skew = (vmid_end - (vhi_end + vlo_end)/2) - (vmid_final - (vhi_final + vlo_final)/2)
  if abs(skew)*1e3 gt spacing_residual_mv
    let spacing_residual_mv = abs(skew)*1e3
  end
  let k = k + 1
end
if pad_step_mv lt 80
  let missing = missing + 1
  echo "sensor step too small"
end
if settle_mv gt 1
  let failures = failures + 1
  echo "missed: precharge settling"
end
if residual_mv gt 2
  let failures = failures + 1
  echo "missed: vmid residual"
end

if missing gt 0
  let failures = failures + missing
  echo "missing measures = $&missing"
end
echo "vhi_v = $&vhi_v"
echo "vmid_v = $&vmid_v"
echo "vlo_v = $&vlo_v"
echo "vmid_error_mv = $&vmid_error_mv"
echo "spacing_hi_mv = $&spacing_hi_mv"
echo "spacing_lo_mv = $&spacing_lo_mv"
echo "spacing_target_mv = $&spacing_target_mv"
echo "idd_ua = $&idd_ua"
echo "fast_ns = $&fast_ns"
echo "wake_error_100_mv = $&wake_error_100_mv"
echo "wake_error_150_mv = $&wake_error_150_mv"
echo "pad_step_mv = $&pad_step_mv"
echo "pad_offset_mv = $&pad_offset_mv"
echo "precharge_settle_mv = $&settle_mv"
echo "vmid_residual_mv = $&residual_mv"
echo "spacing_residual_mv = $&spacing_residual_mv"
echo "idd_pd_na = $&idd_pd_na"
echo "failures = $&failures"
quit
.endc

.end
