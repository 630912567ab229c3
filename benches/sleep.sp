sleep: analog supply current of rx_macro in power-down with the clock stopped low

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_macro.spice

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock low, pd and preset high, fast low
vclock clock_raw 0 0
vpreset preset_raw 0 {vdd}
vpower_down pd_raw 0 {vdd}
vfast fast_raw 0 0

* idle sensors
vsensor0 sensor0 0 0
vsensor1 sensor1 0 0
vsensor2 sensor2 0 0
vsensor3 sensor3 0 0

.param ccouple={coupling_100mv}

.include $ROOT/benches/macro_fixture.inc

.csparam half={vdd/2}

.control
set num_threads=1
save vvdda#branch v(pd) v(preset) v(clk) v(fast)
tran 2n 2u

* controls as intended
let pd_level = -999
let preset_level = -999
let clk_level = -999
let fast_level = -999
meas tran pd_level min v(pd) from=1u to=2u
meas tran preset_level min v(preset) from=1u to=2u
meas tran clk_level max v(clk) from=1u to=2u
meas tran fast_level max v(fast) from=1u to=2u

* vdda current, last microsecond and its two halves
let idd_window = 1
let idd_first = 1
let idd_second = 1
meas tran idd_window avg vvdda#branch from=1u to=2u
meas tran idd_first avg vvdda#branch from=1u to=1.5u
meas tran idd_second avg vvdda#branch from=1.5u to=2u

let missing = 0
if pd_level lt -900 or preset_level lt -900 or clk_level lt -900 or fast_level lt -900
  let missing = missing + 1
end
if idd_window gt 0.5 or idd_first gt 0.5 or idd_second gt 0.5
  let missing = missing + 1
end
if missing gt 0
  echo "sleep: $&missing measures found nothing"
  quit 1
end

let failures = 0
if pd_level lt half or preset_level lt half or clk_level gt half or fast_level gt half
  let failures = failures + 1
  echo "controls out of place: pd $&pd_level preset $&preset_level clk $&clk_level fast $&fast_level"
end

* the source's branch current is negative while it supplies the macro
let idd_pd_na = -idd_window*1e9
let idd_first_na = -idd_first*1e9
let idd_second_na = -idd_second*1e9
echo "idd_pd_na = $&idd_pd_na"
echo "idd_first_half_na = $&idd_first_na"
echo "idd_second_half_na = $&idd_second_na"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
.endc

.end
