step: +-step_mv on all four pads and on one pad alone, through rx_macro

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_macro.spice

.param step_mv=100
.param ccouple={step_mv == 75 ? coupling_75mv : coupling_100mv}

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock and controls
vclock clock_raw 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)
vpreset preset_raw 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vpower_down pd_raw 0 0
vfast fast_raw 0 0

* sensors
* all four pads step up at 225 ns and down at 325 ns, then pad 0 alone at 525 and
* 625 ns and pad 3 alone at 825 and 925 ns
vsensor0 sensor0 0 pwl(0 0 225n 0 227n 1.6 325n 1.6 327n 0 525n 0 527n 1.6 625n 1.6 627n 0)
vsensor1 sensor1 0 pwl(0 0 225n 0 227n 1.6 325n 1.6 327n 0)
vsensor2 sensor2 0 pwl(0 0 225n 0 227n 1.6 325n 1.6 327n 0)
vsensor3 sensor3 0 pwl(0 0 225n 0 227n 1.6 325n 1.6 327n 0 825n 0 827n 1.6 925n 1.6 927n 0)

.include $ROOT/benches/macro_fixture.inc

.csparam half={vdd/2}

.control
set num_threads=1
* trtol 2 with steps of at most 1 ns: within 0.02 ns and 0.03 mV of finer steps (design notes)
option trtol=2
save v(clk) v(up) v(dn) v(pad0)
tran 0.1n 1150n 0 1n

* expected at the rising edges 250 ns to 1050 ns: 1 up, -1 down, 0 quiet
compose expected values 1 (-1) 0 1 (-1) 0 1 (-1) 0
let step_errors = 0
let missing = 0
let worst_delay = 0
let k = 0
while k lt 9
  let want = expected[k]
  let edge = 250e-9 + 100e-9*k
  let from = edge - 5e-9
  let before_fall = edge + 48e-9
  let held = edge + 90e-9
  let settled = edge + 8e-9
  let up_high = -999
  let dn_high = -999
  let up_held = -999
  let dn_held = -999
  let up_peak = -999
  let dn_peak = -999
  meas tran up_high find v(up) at=$&before_fall
  meas tran dn_high find v(dn) at=$&before_fall
  meas tran up_held find v(up) at=$&held
  meas tran dn_held find v(dn) at=$&held
  meas tran up_peak max v(up) from=$&settled to=$&held
  meas tran dn_peak max v(dn) from=$&settled to=$&held
  if up_high lt -900 or dn_high lt -900 or up_held lt -900 or dn_held lt -900 or up_peak lt -900 or dn_peak lt -900
    let missing = missing + 1
  end
  let wrong = abs((up_high gt half) - (want gt 0)) + abs((dn_high gt half) - (want lt 0))
  let wrong = wrong + abs((up_held gt half) - (want gt 0)) + abs((dn_held gt half) - (want lt 0))
  if want eq 0
    let wrong = wrong + (up_peak gt half) + (dn_peak gt half)
  end
  if wrong gt 0
    let step_errors = step_errors + 1
    echo "edge at $&edge s: up $&up_high held $&up_held dn $&dn_high held $&dn_held, expected $&want"
  end
  if want ne 0
    let delay = -1
    if want gt 0
      meas tran delay trig v(clk) val=$&half td=$&from rise=1 targ v(up) val=$&half td=$&from rise=1
    else
      meas tran delay trig v(clk) val=$&half td=$&from rise=1 targ v(dn) val=$&half td=$&from rise=1
    end
    if delay lt 0
      let missing = missing + 1
    end
    if delay gt worst_delay
      let worst_delay = delay
    end
  end
  let k = k + 1
end

* pad 0's step with all four pads stepping, for the runs where the pad load is in doubt
let pad_rest = -999
let pad_stepped = -999
meas tran pad_rest find v(pad0) at=224.7n
meas tran pad_stepped find v(pad0) at=249.7n
if pad_rest lt -900 or pad_stepped lt -900
  let missing = missing + 1
end
let pad_step_mv = (pad_stepped - pad_rest)*1000

if missing gt 0
  echo "step: $&missing measures found nothing"
  quit 1
end
let delay_ns = worst_delay*1e9
echo "step_errors = $&step_errors"
echo "delay_ns = $&delay_ns"
echo "pad_step_mv = $&pad_step_mv"
.endc

.end
