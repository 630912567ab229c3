coupling: pad step of one rx_slice from the bench sensor, for sizing its coupling capacitor

.include $ROOT/circuits/rx_slice.spice

.param coupling_ff=14
.param sensor_v=1.6

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock and controls through kit cells
vclock clock_raw 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
vpreset preset_raw 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xpreset preset_raw 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
vpower_down pd_raw 0 0
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
vfast fast_raw 0 0
xfast fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* sensor: up at 225 ns, down at 325 ns, after a self-set cycle
vsensor sensor 0 pwl(0 0 225n 0 227n {sensor_v} 325n {sensor_v} 327n 0)
rsensor sensor electrode 5k
ccouple electrode pad {coupling_ff*1e-15}

xdut vdda 0 pad clk pd fast preset up_b dn_b hit_up hit_dn rx_slice
cplate pad 0 181.6f $ plate and route, from the drawn macro's extraction (scripts/budget.py)

* tree input and wire
xtree_up 0 up_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtree_dn 0 dn_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_up up_b 0 40f
cwire_dn dn_b 0 40f
chit_up hit_up 0 5f
chit_dn hit_dn 0 5f

.csparam half={vdd/2}
.csparam supply={vdd}

.control
set num_threads=1
save v(clk) v(pad) v(xdut.xcore_pre)
tran 0.05n 360n

* The pad is read 1 ns before the clock crosses half supply, so the
* amplifiers' kickback is not part of the step.
let missing = 0
let k = 0
while k lt 2
  let sensor_edge = 225e-9 + 100e-9*k
  let before = sensor_edge - 0.1e-9
  let clock_edge = -1
  meas tran clock_edge when v(clk)=$&half rise=1 from=$&sensor_edge
  if clock_edge lt 0
    let missing = missing + 1
    let clock_edge = sensor_edge + 25e-9
  end
  let after = clock_edge - 1e-9
  let pad_before = -999
  let pad_after = -999
  let pre_max = -999
  meas tran pad_before find v(pad) at=$&before
  meas tran pad_after find v(pad) at=$&after
  meas tran pre_max max v(xdut.xcore_pre) from=$&before to=$&after
  if pad_before lt -900 or pad_after lt -900 or pre_max lt -900
    let missing = missing + 1
  end
  if k eq 0
    let rise_mv = (pad_after - pad_before)*1e3
    let pre_worst = pre_max
  else
    let fall_mv = (pad_after - pad_before)*1e3
    if pre_max gt pre_worst
      let pre_worst = pre_max
    end
  end
  let k = k + 1
end

if missing gt 0
  echo "coupling: $&missing measures found nothing"
  quit 1
end
echo "supply_v = $&supply"
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "pre_max_v = $&pre_worst"
.endc

.end
