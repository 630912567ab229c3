model macro step: one up and one down step on all four pads after a self-set cycle

* The script gives amp_up and amp_dn, the sensor swings in volts, and searches them for the
* steps at which up and dn first fire. The first rising edge at 50 ns is the self-set cycle.
* The up step at 125 ns is judged at 150 ns and the down step at 225 ns at 250 ns.

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_macro.spice

.param ccouple={coupling_100mv}

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock and controls
vclock clock_raw 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)
vpreset preset_raw 0 pwl(0 {vdd} 25n {vdd} 25.2n 0)
vpower_down pd_raw 0 0
vfast fast_raw 0 0

* sensors
vsensor0 sensor0 0 pwl(0 0 125n 0 127n {amp_up} 225n {amp_up} 227n {amp_up - amp_dn})
vsensor1 sensor1 0 pwl(0 0 125n 0 127n {amp_up} 225n {amp_up} 227n {amp_up - amp_dn})
vsensor2 sensor2 0 pwl(0 0 125n 0 127n {amp_up} 225n {amp_up} 227n {amp_up - amp_dn})
vsensor3 sensor3 0 pwl(0 0 125n 0 127n {amp_up} 225n {amp_up} 227n {amp_up - amp_dn})

.include $ROOT/benches/macro_fixture.inc

.control
set num_threads=1
* trtol 2 with steps of at most 1 ns: within 0.02 ns and 0.03 mV of finer steps (design notes)
option trtol=2
save v(up) v(dn) v(pad0) v(pad1) v(pad2) v(pad3)
tran 0.1n 290n 0 1n

* decisions up to 10 ns before the falling edge, as in the trip bench
let up_level = -999
let dn_level = -999
let up_quiet = -999
let dn_quiet = -999
meas tran up_level max v(up) from=145n to=190n
meas tran dn_level max v(dn) from=245n to=290n
meas tran up_quiet max v(dn) from=155n to=190n
meas tran dn_quiet max v(up) from=255n to=290n

* pad steps, each pad's deviation from its rest level just before the edge
let step_up_min_mv = 1e6
let step_up_max_mv = -1e6
let step_dn_min_mv = 1e6
let step_dn_max_mv = -1e6
let missing = 0
let k = 0
while k lt 4
  let pad_rest = -999
  let pad_up = -999
  let pad_mid = -999
  let pad_dn = -999
  meas tran pad_rest find v(pad$&k) at=124.7n
  meas tran pad_up find v(pad$&k) at=149.7n
  meas tran pad_mid find v(pad$&k) at=224.7n
  meas tran pad_dn find v(pad$&k) at=249.7n
  if pad_rest lt -900 or pad_up lt -900 or pad_mid lt -900 or pad_dn lt -900
    let missing = missing + 1
  end
  let step_up = (pad_up - pad_rest)*1000
  let step_dn = (pad_mid - pad_dn)*1000
  if step_up lt step_up_min_mv
    let step_up_min_mv = step_up
  end
  if step_up gt step_up_max_mv
    let step_up_max_mv = step_up
  end
  if step_dn lt step_dn_min_mv
    let step_dn_min_mv = step_dn
  end
  if step_dn gt step_dn_max_mv
    let step_dn_max_mv = step_dn
  end
  let k = k + 1
end
if missing gt 0 or up_level lt -900 or dn_level lt -900 or up_quiet lt -900 or dn_quiet lt -900
  echo "macro_step: $&missing pads and the outputs gave no measure"
  quit 1
end
echo "up_level = $&up_level"
echo "dn_level = $&dn_level"
echo "up_quiet = $&up_quiet"
echo "dn_quiet = $&dn_quiet"
echo "step_up_min_mv = $&step_up_min_mv"
echo "step_up_max_mv = $&step_up_max_mv"
echo "step_dn_min_mv = $&step_dn_min_mv"
echo "step_dn_max_mv = $&step_dn_max_mv"
.endc

.end
