tree_merge: the AND tree over every input pattern, fed by the slices' tree drivers

.include $ROOT/circuits/strongarm.spice
.include $ROOT/benches/tree_merge_stimulus.inc

* supplies
* The drivers and the amplifiers on clk_s have their own supplies, so vdda carries the tree alone.
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}
vvslice vslice 0 {vdd}
vvamp vamp 0 {vdd}

* clock and power-down through kit cells
vclock clock_raw 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2

* a slice's tree driver, the two stages of slice_core, fed from a kit cell
.subckt tree_driver in out vdig vslice
xcell in 0 0 vdig vdig drive sky130_fd_sc_hd__buf_1
xn1 mid drive 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid drive vslice vslice sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vslice vslice sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

xdrive_up0 decision_up0 up_b0 vdig vslice tree_driver
xdrive_up1 decision_up1 up_b1 vdig vslice tree_driver
xdrive_up2 decision_up2 up_b2 vdig vslice tree_driver
xdrive_up3 decision_up3 up_b3 vdig vslice tree_driver
xdrive_dn0 decision_dn0 dn_b0 vdig vslice tree_driver
xdrive_dn1 decision_dn1 dn_b1 vdig vslice tree_driver
xdrive_dn2 decision_dn2 dn_b2 vdig vslice tree_driver
xdrive_dn3 decision_dn3 dn_b3 vdig vslice tree_driver

* wires of the macro between the slices and the tree, estimated until the macro is drawn
cwire_up0 up_b0 0 40f
cwire_up1 up_b1 0 40f
cwire_up2 up_b2 0 40f
cwire_up3 up_b3 0 40f
cwire_dn0 dn_b0 0 40f
cwire_dn1 dn_b1 0 40f
cwire_dn2 dn_b2 0 40f
cwire_dn3 dn_b3 0 40f
cwire_clk_s clk_s 0 150f

xtree vdda 0 clk pd up_b0 up_b1 up_b2 up_b3 dn_b0 dn_b1 dn_b2 dn_b3 clk_s up dn and_tree

* clk_s drives the eight amplifiers of the four slices
vhigh high 0 {vdd/2+0.02}
vmid mid 0 {vdd/2}
rhigh high in_high 1k
rmid mid in_mid 1k
xamp0 vamp 0 clk_s in_high in_mid amp_p0 amp_n0 strongarm
xamp1 vamp 0 clk_s in_mid in_high amp_p1 amp_n1 strongarm
xamp2 vamp 0 clk_s in_high in_mid amp_p2 amp_n2 strongarm
xamp3 vamp 0 clk_s in_mid in_high amp_p3 amp_n3 strongarm
xamp4 vamp 0 clk_s in_high in_mid amp_p4 amp_n4 strongarm
xamp5 vamp 0 clk_s in_mid in_high amp_p5 amp_n5 strongarm
xamp6 vamp 0 clk_s in_high in_mid amp_p6 amp_n6 strongarm
xamp7 vamp 0 clk_s in_mid in_high amp_p7 amp_n7 strongarm

* controller inputs and wire
xload_up up 0 0 vdig vdig up_in sky130_fd_sc_hd__buf_2
xload_dn dn 0 0 vdig vdig dn_in sky130_fd_sc_hd__buf_2
cwire_up up 0 10f
cwire_dn dn 0 10f

.csparam supply={vdd}

.control
set num_threads=1
* trtol 2 with steps of at most 1 ns, as in the other benches
option trtol=2
save v(clk) v(up) v(dn) v(xtree.up_dyn) v(xtree.dn_dyn)
tran 0.1n $&stop 0 1n

let high = 0.9*supply
let low = 0.1*supply
let half = 0.5*supply
let merge_errors = 0
let missing = 0
let worst_delay = 0
let dyn_low = supply

* clamped low in power-down, through the first rising edge
let clamp_up = -999
let clamp_dn = -999
meas tran clamp_up max v(up) from=5n to=59n
meas tran clamp_dn max v(dn) from=5n to=59n
if clamp_up lt -900 or clamp_dn lt -900
  let missing = missing + 1
end
if clamp_up gt low or clamp_dn gt low
  let merge_errors = merge_errors + 1
  echo "power-down: up $&clamp_up dn $&clamp_dn not clamped low"
end

* each cycle: right 8 ns after the rising edge and held until 1 ns before the next one
* Expected outputs follow the stimulus: UP patterns 1 to 15 in cycles 1 to 15, DN patterns
* 1 to 15 in cycles 17 to 31, both in cycles 32 to 35.
let k = 0
while k lt cycles
  let edge = first_edge + 100e-9*k
  let from = edge + 8e-9
  let to = edge + 99e-9
  let want_up = (k ge 1 and k le 15) or k ge 32
  let want_dn = (k ge 17 and k le 31) or k ge 32
  let up_min = -999
  let up_max = -999
  let dn_min = -999
  let dn_max = -999
  meas tran up_min min v(up) from=$&from to=$&to
  meas tran up_max max v(up) from=$&from to=$&to
  meas tran dn_min min v(dn) from=$&from to=$&to
  meas tran dn_max max v(dn) from=$&from to=$&to
  if up_min lt -900 or up_max lt -900 or dn_min lt -900 or dn_max lt -900
    let missing = missing + 1
  end
  if (want_up and up_min lt high) or (not want_up and up_max gt low)
    let merge_errors = merge_errors + 1
    echo "cycle $&k: up from $&up_min to $&up_max, expected $&want_up"
  end
  if (want_dn and dn_min lt high) or (not want_dn and dn_max gt low)
    let merge_errors = merge_errors + 1
    echo "cycle $&k: dn from $&dn_min to $&dn_max, expected $&want_dn"
  end

  * delay of each output that rises, and the dynamic node of each that must stay low
  * An output that never rises in its cycle is already counted above, so its delay is left out;
  * one that is right but gives no delay is a missing measure.
  let start = edge - 1e-9
  let evaluated = edge + 49e-9
  if want_up
    let delay = -1
    meas tran delay trig v(clk) val=$&half td=$&start rise=1 targ v(up) val=$&half td=$&start rise=1
    if delay le 0 or delay ge 50e-9
      if up_min ge high
        let missing = missing + 1
      end
    else
      if delay gt worst_delay
        let worst_delay = delay
      end
    end
  else
    let node_low = -999
    meas tran node_low min v(xtree.up_dyn) from=$&edge to=$&evaluated
    if node_low lt -900
      let missing = missing + 1
    end
    if node_low lt dyn_low
      let dyn_low = node_low
    end
  end
  if want_dn
    let delay = -1
    meas tran delay trig v(clk) val=$&half td=$&start rise=1 targ v(dn) val=$&half td=$&start rise=1
    if delay le 0 or delay ge 50e-9
      if dn_min ge high
        let missing = missing + 1
      end
    else
      if delay gt worst_delay
        let worst_delay = delay
      end
    end
  else
    let node_low = -999
    meas tran node_low min v(xtree.dn_dyn) from=$&edge to=$&evaluated
    if node_low lt -900
      let missing = missing + 1
    end
    if node_low lt dyn_low
      let dyn_low = node_low
    end
  end
  let k = k + 1
end

if missing gt 0
  echo "tree_merge: $&missing measures found nothing"
  quit 1
end
let worst_delay_ns = worst_delay*1e9
let dyn_low_mv = dyn_low*1000
echo "merge_errors = $&merge_errors"
echo "worst_delay_ns = $&worst_delay_ns"
echo "dyn_low_mv = $&dyn_low_mv"
.endc

.end
