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
.param plate_ff=181.6
cplate pad 0 {plate_ff*1e-15} $ plate and route, from the drawn macro's extraction (scripts/budget.py)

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
.csparam supply={vdd}
.csparam window_floor={trip_floor_mv}
.csparam window_ceiling={trip_ceiling_mv}

.control
set num_threads=1
* trtol 2 with steps of at most 1 ns: within 0.02 ns and 0.03 mV of finer steps (design notes)
option trtol=2
save v(up_b) v(dn_b) v(pad) v(xdut.xcore_ref_hi) v(xdut.xcore_up_n)

* 1.6 V at the sensor is a 100 mV step at tt
let volts_per_mv = 1.6/100

* first bracket
* The ladder is ratiometric, so the trip sits near 29 mV per volt of supply. The search
* starts from a 30 mV bracket about that value, clipped to the window, and tests a bracket
* end only when it would otherwise close on it untested. A bracket tested at both ends
* inside the window holds the trip inside it too, so a window end is simulated only when
* the search has been pushed out to it.
let centre = 29*supply
let lo_up = centre - 15
let hi_up = centre + 15
if lo_up lt window_floor
  let lo_up = window_floor
end
if lo_up gt window_ceiling
  let lo_up = window_ceiling
end
if hi_up gt window_ceiling
  let hi_up = window_ceiling
end
if hi_up lt window_floor
  let hi_up = window_floor
end
let lo_dn = lo_up
let hi_dn = hi_up
let tested_lo_up = 0
let tested_hi_up = 0
let tested_lo_dn = 0
let tested_hi_dn = 0

* results that outlive each run's plot must exist before the first one
let step_up = 0
let step_dn = 0
let test_up = 1
let test_dn = 1
let dev_lo_up = 0
let dev_hi_up = 0
let dev_lo_dn = 0
let dev_hi_dn = 0
let pad_kick_mv = 0
let ref_kick_mv = 0
let kick_difference_mv = 0
let outside = 0
let run = 0

while run le 16
  * next step of each amplifier
  let test_up = 1
  let width_up = hi_up - lo_up
  if width_up ge 1
    let step_up = (lo_up + hi_up)/2
  else
    if tested_hi_up eq 0
      let step_up = hi_up
    else
      if tested_lo_up eq 0
        let step_up = lo_up
      else
        let test_up = 0
      end
    end
  end
  let test_dn = 1
  let width_dn = hi_dn - lo_dn
  if width_dn ge 1
    let step_dn = (lo_dn + hi_dn)/2
  else
    if tested_hi_dn eq 0
      let step_dn = hi_dn
    else
      if tested_lo_dn eq 0
        let step_dn = lo_dn
      else
        let test_dn = 0
      end
    end
  end
  if test_up eq 0 and test_dn eq 0
    break
  end
  if run eq 16
    echo "trip: the search did not close in $&run runs"
    quit 1
  end

  * A closed amplifier keeps its last step. With DN closed the run ends after the UP
  * cycle's high phase.
  let amp_up = step_up*volts_per_mv
  let amp_dn = -step_dn*volts_per_mv
  alter @vsense_up[pulse] = [ 0 $&amp_up 125n 2n 2n 1u 2u ]
  alter @vsense_dn[pulse] = [ 0 $&amp_dn 225n 2n 2n 1u 2u ]
  if test_dn
    tran 0.1n 290n 0 1n
  else
    tran 0.1n 190n 0 1n
  end

  * decisions, each judged up to 10 ns before the falling edge
  * A decision made anywhere in the high phase reaches the tree's output latch and the
  * controller, so a slow decision near the trip point still counts as a trip. How fast
  * the slice decides is the delay row's business.
  let missing = 0
  let up_level = -999
  let pad_up = -999
  let rest_up = -999
  meas tran up_level max v(up_b) from=145n to=190n
  meas tran pad_up find v(pad) at=149.7n
  meas tran rest_up find v(pad) at=124.7n
  if up_level lt -900 or pad_up lt -900 or rest_up lt -900
    let missing = missing + 1
  end
  if test_dn
    let dn_level = -999
    let pad_dn = -999
    let rest_dn = -999
    meas tran dn_level max v(dn_b) from=245n to=290n
    meas tran pad_dn find v(pad) at=249.7n
    meas tran rest_dn find v(pad) at=224.7n
    if dn_level lt -900 or pad_dn lt -900 or rest_dn lt -900
      let missing = missing + 1
    end
  end

  * pad and replica excursion at the self-set edge, where the UP amplifier decides
  if run eq 0
    let decided = -999
    let pad_before = -999
    let ref_before = -999
    let pad_decided = -999
    let ref_decided = -999
    meas tran decided when v(xdut.xcore_up_n)=$&half rise=1 from=49n to=60n
    meas tran pad_before find v(pad) at=49.7n
    meas tran ref_before find v(xdut.xcore_ref_hi) at=49.7n
    if decided gt 0
      meas tran pad_decided find v(pad) at=$&decided
      meas tran ref_decided find v(xdut.xcore_ref_hi) at=$&decided
    end
    if decided lt -900 or pad_before lt -900 or ref_before lt -900 or pad_decided lt -900 or ref_decided lt -900
      let missing = missing + 1
    end
    let pad_kick_mv = (pad_decided - pad_before)*1000
    let ref_kick_mv = (ref_decided - ref_before)*1000
    let kick_difference_mv = pad_kick_mv - ref_kick_mv
  end

  if missing gt 0
    echo "trip: $&missing measures found nothing in run $&run"
    quit 1
  end

  * brackets
  * A trip at the lower end, or none at the upper one, moves that end out to the window.
  if test_up
    let dev_up = (pad_up - rest_up)*1000
    if up_level gt half
      let hi_up = step_up
      let tested_hi_up = 1
      let dev_hi_up = dev_up
      if step_up le window_floor
        let outside = outside + 1
      end
      if step_up le lo_up
        let lo_up = window_floor
        let tested_lo_up = 0
      end
    else
      let lo_up = step_up
      let tested_lo_up = 1
      let dev_lo_up = dev_up
      if step_up ge window_ceiling
        let outside = outside + 1
      end
      if step_up ge hi_up
        let hi_up = window_ceiling
        let tested_hi_up = 0
      end
    end
  end
  if test_dn
    let dev_dn = (rest_dn - pad_dn)*1000
    if dn_level gt half
      let hi_dn = step_dn
      let tested_hi_dn = 1
      let dev_hi_dn = dev_dn
      if step_dn le window_floor
        let outside = outside + 1
      end
      if step_dn le lo_dn
        let lo_dn = window_floor
        let tested_lo_dn = 0
      end
    else
      let lo_dn = step_dn
      let tested_lo_dn = 1
      let dev_lo_dn = dev_dn
      if step_dn ge window_ceiling
        let outside = outside + 1
      end
      if step_dn ge hi_dn
        let hi_dn = window_ceiling
        let tested_hi_dn = 0
      end
    end
  end
  if outside gt 0
    echo "trip: a trip point lies outside the $&window_floor to $&window_ceiling mV window"
    quit 1
  end

  let run = run + 1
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
