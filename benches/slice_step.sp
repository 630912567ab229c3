slice_step: one rx_slice detecting +-100 mV pad steps after a self-set cycle

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_slice.spice

.param step_mv=100
.param lead_ns=25
.param ccouple={step_mv == 75 ? coupling_75mv : coupling_100mv}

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

* sensor: up, down, up, down, each lead_ns ahead of the rising edges at 250, 350, 550 and 750 ns
vsensor sensor 0 pwl(0 0 {(250-lead_ns)*1n} 0 {(252-lead_ns)*1n} 1.6 {(350-lead_ns)*1n} 1.6 {(352-lead_ns)*1n} 0
+ {(550-lead_ns)*1n} 0 {(552-lead_ns)*1n} 1.6 {(750-lead_ns)*1n} 1.6 {(752-lead_ns)*1n} 0)
rsensor sensor electrode 5k
ccouple electrode pad {ccouple}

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

.control
set num_threads=1
* trtol 2 with steps of at most 1 ns: within 0.02 ns and 0.03 mV of finer steps (design notes)
option trtol=2
save v(clk) v(up_b) v(dn_b) v(hit_up) v(hit_dn) v(pad)
tran 0.1n 900n 0 1n

* expected decisions at the rising edges 250 ns to 850 ns: 1 up, -1 down, 0 quiet
compose expected values 1 (-1) 0 1 0 (-1) 0
let step_errors = 0
let missing = 0
let worst_delay = 0
let k = 0
while k lt 7
  let edge = 250e-9 + 100e-9*k
  let from = edge - 5e-9
  let settled = edge + 40e-9
  let up_level = -999
  let dn_level = -999
  let up_held = -999
  let dn_held = -999
  meas tran up_level max v(up_b) from=$&from to=$&settled
  meas tran dn_level max v(dn_b) from=$&from to=$&settled
  meas tran up_held find v(hit_up) at=$&settled
  meas tran dn_held find v(hit_dn) at=$&settled
  if up_level lt -900 or dn_level lt -900 or up_held lt -900 or dn_held lt -900
    let missing = missing + 1
  end
  let want = expected[k]
  let wrong = abs((up_level gt half) - (want gt 0)) + abs((dn_level gt half) - (want lt 0))
  if wrong gt 0
    let step_errors = step_errors + 1
    echo "edge $&k: up $&up_level dn $&dn_level, expected $&want"
  end
  let wrong = abs((up_held gt half) - (want gt 0)) + abs((dn_held gt half) - (want lt 0))
  if wrong gt 0
    let step_errors = step_errors + 1
    echo "edge $&k: held up $&up_held dn $&dn_held, expected $&want"
  end
  if want ne 0
    let delay = -1
    if want gt 0
      meas tran delay trig v(clk) val=$&half td=$&from rise=1 targ v(up_b) val=$&half td=$&from rise=1
    else
      meas tran delay trig v(clk) val=$&half td=$&from rise=1 targ v(dn_b) val=$&half td=$&from rise=1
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

if missing gt 0
  echo "slice_step: $&missing measures found nothing"
  quit 1
end
let decision_ns = worst_delay*1e9
echo "step_errors = $&step_errors"
echo "decision_ns = $&decision_ns"
.endc

.end
