trip: trip points of one rx_slice's two amplifiers by a search over the pad step

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_slice.spice

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock and controls through kit cells
vclock clock_raw 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
vpreset preset_raw 0 pwl(0 {vdd} 25n {vdd} 25.2n 0)
xpreset preset_raw 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
vpower_down pd_raw 0 0
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
vfast fast_raw 0 0
xfast fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* sensor
* The first edge at 50 ns is the self-set cycle. An upward step at 125 ns is judged by
* the UP amplifier at 150 ns and a downward one at 225 ns by the DN amplifier at 250 ns.
* The search alters both steps between runs, with no reset, so a mismatch sample holds.
vsense_up sensor_up 0 pulse(0 0.8 125n 2n 2n 1u 2u)
vsense_dn sensor sensor_up pulse(0 -0.8 225n 2n 2n 1u 2u)
rsensor sensor electrode 5k
ccouple electrode pad {coupling_100mv}

xdut vdda 0 pad clk pd fast preset up_b dn_b hit_up hit_dn rx_slice
cplate pad 0 173f $ 48 um met5 plate over the met4 shield

.param trip_floor_mv=20
.param trip_ceiling_mv=80

* tree input and wire
xtree_up 0 up_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtree_dn 0 dn_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_up up_b 0 40f
cwire_dn dn_b 0 40f
chit_up hit_up 0 5f
chit_dn hit_dn 0 5f

.csparam half={vdd/2}
.csparam window_floor={trip_floor_mv}
.csparam window_ceiling={trip_ceiling_mv}

.control
set num_threads=1
save v(clk) v(up_b) v(dn_b) v(pad) v(xdut.xcore.ref_hi) v(xdut.xcore.ref_lo) v(xdut.xcore.up_n)
let missing = 0

* window ends first: the floor must not trip and the ceiling must, on both sides
* 1.6 V at the sensor is a 100 mV step at tt
let volts_per_mv = 1.6/100
let step_up = window_floor
let step_dn = window_floor
let lo_up = window_floor
let hi_up = window_ceiling
let lo_dn = window_floor
let hi_dn = window_ceiling
let run = 0
let outside = 0

* results that outlive each run's plot must exist before the first one
let dev_lo_up = 0
let dev_hi_up = 0
let dev_lo_dn = 0
let dev_hi_dn = 0
let pad_kick_mv = 0
let ref_kick_mv = 0
let kick_difference_mv = 0
while run lt 9
  if run eq 1
    let step_up = window_ceiling
    let step_dn = window_ceiling
  end
  if run gt 1
    let step_up = (lo_up + hi_up)/2
    let step_dn = (lo_dn + hi_dn)/2
  end
  let amp_up = step_up*volts_per_mv
  let amp_dn = -step_dn*volts_per_mv
  alter @vsense_up[pulse] = [ 0 $&amp_up 125n 2n 2n 1u 2u ]
  alter @vsense_dn[pulse] = [ 0 $&amp_dn 225n 2n 2n 1u 2u ]
  tran 0.1n 260n

  let up_level = -999
  let dn_level = -999
  let pad_up = -999
  let pad_dn = -999
  let rest_up = -999
  let rest_dn = -999
  meas tran up_level max v(up_b) from=145n to=190n
  meas tran dn_level max v(dn_b) from=245n to=258n
  meas tran pad_up find v(pad) at=149.7n
  meas tran pad_dn find v(pad) at=249.7n
  meas tran rest_up find v(pad) at=124.7n
  meas tran rest_dn find v(pad) at=224.7n
  if up_level lt -900 or dn_level lt -900 or pad_up lt -900 or pad_dn lt -900 or rest_up lt -900 or rest_dn lt -900
    let missing = missing + 1
  end
  let tripped_up = up_level gt half
  let tripped_dn = dn_level gt half
  let dev_up = (pad_up - rest_up)*1000
  let dev_dn = (rest_dn - pad_dn)*1000

  * pad and replica excursion at the self-set edge, where the UP amplifier decides
  if run eq 0
    let decided = -999
    let pad_before = -999
    let ref_before = -999
    let pad_decided = -999
    let ref_decided = -999
    meas tran decided when v(xdut.xcore.up_n)=$&half rise=1 from=49n to=60n
    meas tran pad_before find v(pad) at=49.7n
    meas tran ref_before find v(xdut.xcore.ref_hi) at=49.7n
    if decided gt 0
      meas tran pad_decided find v(pad) at=$&decided
      meas tran ref_decided find v(xdut.xcore.ref_hi) at=$&decided
    end
    if decided lt -900 or pad_decided lt -900 or ref_decided lt -900
      let missing = missing + 1
    end
    let pad_kick_mv = (pad_decided - pad_before)*1000
    let ref_kick_mv = (ref_decided - ref_before)*1000
    let kick_difference_mv = pad_kick_mv - ref_kick_mv
  end

  if run eq 0
    let outside = outside + tripped_up + tripped_dn
    let dev_lo_up = dev_up
    let dev_lo_dn = dev_dn
  end
  if run eq 1
    let outside = outside + (1 - tripped_up) + (1 - tripped_dn)
    let dev_hi_up = dev_up
    let dev_hi_dn = dev_dn
    if outside gt 0
      echo "trip: a trip point lies outside the $&window_floor to $&window_ceiling mV window"
      quit 1
    end
  end
  if run gt 1
    if tripped_up
      let hi_up = step_up
      let dev_hi_up = dev_up
    else
      let lo_up = step_up
      let dev_lo_up = dev_up
    end
    if tripped_dn
      let hi_dn = step_dn
      let dev_hi_dn = dev_dn
    else
      let lo_dn = step_dn
      let dev_lo_dn = dev_dn
    end
  end
  let run = run + 1
end

if missing gt 0
  echo "trip: $&missing measures found nothing"
  quit 1
end
let trip_up_mv = (dev_lo_up + dev_hi_up)/2
let trip_dn_mv = (dev_lo_dn + dev_hi_dn)/2
let up_window_mv = hi_up - lo_up
let dn_window_mv = hi_dn - lo_dn
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
echo "up_bracket_mv = $&up_window_mv"
echo "dn_bracket_mv = $&dn_window_mv"
echo "pad_kick_mv = $&pad_kick_mv"
echo "ref_kick_mv = $&ref_kick_mv"
echo "kick_difference_mv = $&kick_difference_mv"
.endc

.end
