sleep: analog supply current of rx_macro in power-down with the clock stopped low

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_macro.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock low, pd and preset high, fast low, through kit cells
vclock clock_raw 0 0
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
vpreset preset_raw 0 {vdd}
xpreset preset_raw 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
vpower_down pd_raw 0 {vdd}
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
vfast fast_raw 0 0
xfast fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* idle sensors
vsensor0 sensor0 0 0
vsensor1 sensor1 0 0
vsensor2 sensor2 0 0
vsensor3 sensor3 0 0
rsensor0 sensor0 electrode0 5k
rsensor1 sensor1 electrode1 5k
rsensor2 sensor2 electrode2 5k
rsensor3 sensor3 electrode3 5k
ccouple0 electrode0 pad0 {coupling_100mv}
ccouple1 electrode1 pad1 {coupling_100mv}
ccouple2 electrode2 pad2 {coupling_100mv}
ccouple3 electrode3 pad3 {coupling_100mv}

xdut vdda 0 pad0 pad1 pad2 pad3 clk pd fast preset up dn hit_up0 hit_up1 hit_up2 hit_up3
+ hit_dn0 hit_dn1 hit_dn2 hit_dn3 rx_macro

* controller inputs and wire
xload_up up 0 0 vdig vdig up_in sky130_fd_sc_hd__buf_2
xload_dn dn 0 0 vdig vdig dn_in sky130_fd_sc_hd__buf_2
cwire_up up 0 10f
cwire_dn dn 0 10f
chit_up0 hit_up0 0 5f
chit_up1 hit_up1 0 5f
chit_up2 hit_up2 0 5f
chit_up3 hit_up3 0 5f
chit_dn0 hit_dn0 0 5f
chit_dn1 hit_dn1 0 5f
chit_dn2 hit_dn2 0 5f
chit_dn3 hit_dn3 0 5f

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
