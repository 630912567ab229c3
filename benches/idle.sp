idle: false UP and DN over 60 cycles of rx_macro with the sensors still

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_macro.spice

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}

* clock and controls
vclock clock_raw 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 49.8n 100n)
vpreset preset_raw 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vpower_down pd_raw 0 0
vfast fast_raw 0 0

* sensors held at 0 V
vsensor0 sensor0 0 0
vsensor1 sensor1 0 0
vsensor2 sensor2 0 0
vsensor3 sensor3 0 0

.param ccouple={coupling_100mv}

.include $ROOT/benches/macro_fixture.inc

.csparam half={vdd/2}

.control
set num_threads=1
* trtol 2 with steps of at most 1 ns: within 0.02 ns and 0.03 mV of finer steps (design notes)
option trtol=2
save v(clk) v(up) v(dn) v(pad0) v(pad1) v(pad2) v(pad3)
+ v(hit_up0) v(hit_up1) v(hit_up2) v(hit_up3) v(hit_dn0) v(hit_dn1) v(hit_dn2) v(hit_dn3)
tran 0.1n 6260n 0 1n

* a max over a window past the end returns 0, so the run must have reached its end
let last = time[length(time) - 1]
if last lt 6259e-9
  echo "idle: the run stopped at $&last s"
  quit 1
end

* preset high until 100 ns, self-set cycle at 150 ns, then 60 evaluated edges from 250 ns
let false_edges = 0
let slice_decisions = 0
let worst_excursion = -1
let missing = 0
let k = 0
while k lt 60
  let edge = 250e-9 + 100e-9*k
  let before = edge - 0.5e-9
  let before_fall = edge + 48e-9
  let cycle_end = edge + 100e-9

  * whole cycle and the controller's sampling edge
  let up_peak = -999
  let dn_peak = -999
  let up_sampled = -999
  let dn_sampled = -999
  meas tran up_peak max v(up) from=$&edge to=$&cycle_end
  meas tran dn_peak max v(dn) from=$&edge to=$&cycle_end
  meas tran up_sampled find v(up) when v(clk)=$&half fall=1 td=$&edge
  meas tran dn_sampled find v(dn) when v(clk)=$&half fall=1 td=$&edge
  if up_peak lt -900 or dn_peak lt -900 or up_sampled lt -900 or dn_sampled lt -900
    let missing = missing + 1
  end
  if up_peak gt half or dn_peak gt half or up_sampled gt half or dn_sampled gt half
    let false_edges = false_edges + 1
    echo "edge at $&edge s: up peak $&up_peak sampled $&up_sampled, dn peak $&dn_peak sampled $&dn_sampled"
  end

  * pads at the edge
  let j = 0
  while j lt 4
    let pad_level = -999
    meas tran pad_level find v(pad$&j) at=$&before
    if pad_level lt -900
      let missing = missing + 1
    end
    let excursion = abs(pad_level - half)
    if excursion gt worst_excursion
      let worst_excursion = excursion
    end
    let hit = -999
    meas tran hit find v(hit_up$&j) at=$&before_fall
    if hit lt -900
      let missing = missing + 1
    end
    let slice_decisions = slice_decisions + (hit gt half)
    let hit = -999
    meas tran hit find v(hit_dn$&j) at=$&before_fall
    if hit lt -900
      let missing = missing + 1
    end
    let slice_decisions = slice_decisions + (hit gt half)
    let j = j + 1
  end
  let k = k + 1
end

if missing gt 0 or worst_excursion lt 0
  echo "idle: $&missing measures found nothing"
  quit 1
end
let excursion_mv = worst_excursion*1e3
echo "false_edges = $&false_edges"
echo "pad_excursion_mv = $&excursion_mv"
echo "slice_decisions = $&slice_decisions"
echo "failures = $&false_edges"
.endc

.end
