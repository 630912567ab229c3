and_tree block testbench
.include build/blocks/and_tree/corner.spice
.include circuits/strongarm.spice
.include circuits/and_tree.spice

* slice output stage, fed from a kit cell
.subckt slice_output in out vdig vslice
xinv in 0 0 vdig vdig drive sky130_fd_sc_hd__inv_1
xn out drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out drive vslice vslice sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* supplies
* The amplifiers on clk_s have their own supply, so vdda carries the tree alone.
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}
vvslice vslice 0 {vdd}
vvamp vamp 0 {vdd}

* clock, gated off from 985 ns to 4990 ns
vclock clock_raw 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
venable clock_enable 0 pwl(0 {vdd} 985n {vdd} 985.5n 0 4990n 0 4990.5n {vdd})
xgate clock_raw clock_enable 0 0 vdig vdig clock_gated sky130_fd_sc_hd__and2_2
xclk clock_gated 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* power-down
* The run starts in power-down, as the macro does while the controller is in reset. The second
* release falls in the high clock phase, 10 ns after a rising edge.
vpower_down pd_raw 0 pwl(0 {vdd} 80n {vdd} 80.5n 0 880n 0 880.5n {vdd} 4900n {vdd} 4900.5n 0 5120n 0 5120.5n {vdd} 5220n {vdd} 5220.5n 0)
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2

* decisions, 3 ns after the rising edge until 2 ns after the falling edge
vpulse_up0 pulse_up0 0 pwl(0 0 113n 0 113.3n {vdd} 162n {vdd} 162.3n 0 5013n 0 5013.3n {vdd} 5062n {vdd} 5062.3n 0)
vpulse_up1 pulse_up1 0 pwl(0 0 413n 0 413.3n {vdd} 462n {vdd} 462.3n 0 913n 0 913.3n {vdd} 962n {vdd} 962.3n 0)
vpulse_up2 pulse_up2 0 pwl(0 0 413n 0 413.3n {vdd} 462n {vdd} 462.3n 0 813n 0 813.3n {vdd} 862n {vdd} 862.3n 0 5313n 0 5313.3n {vdd} 5362n {vdd} 5362.3n 0)
vpulse_up3 pulse_up3 0 pwl(0 0 413n 0 413.3n {vdd} 462n {vdd} 462.3n 0 513n 0 513.3n {vdd} 562n {vdd} 562.3n 0)
vpulse_dn0 pulse_dn0 0 pwl(0 0 513n 0 513.3n {vdd} 562n {vdd} 562.3n 0)
vpulse_dn1 pulse_dn1 0 pwl(0 0 613n 0 613.3n {vdd} 662n {vdd} 662.3n 0 913n 0 913.3n {vdd} 962n {vdd} 962.3n 0 5313n 0 5313.3n {vdd} 5362n {vdd} 5362.3n 0)
vpulse_dn2 pulse_dn2 0 pwl(0 0 313n 0 313.3n {vdd} 362n {vdd} 362.3n 0)
vpulse_dn3 pulse_dn3 0 pwl(0 0 613n 0 613.3n {vdd} 662n {vdd} 662.3n 0 5013n 0 5013.3n {vdd} 5062n {vdd} 5062.3n 0)
xsup0 pulse_up0 up_b0 vdig vslice slice_output
xsup1 pulse_up1 up_b1 vdig vslice slice_output
xsup2 pulse_up2 up_b2 vdig vslice slice_output
xsup3 pulse_up3 up_b3 vdig vslice slice_output
xsdn0 pulse_dn0 dn_b0 vdig vslice slice_output
xsdn1 pulse_dn1 dn_b1 vdig vslice slice_output
xsdn2 pulse_dn2 dn_b2 vdig vslice slice_output
xsdn3 pulse_dn3 dn_b3 vdig vslice slice_output

xdut vdda 0 clk pd up_b0 up_b1 up_b2 up_b3 dn_b0 dn_b1 dn_b2 dn_b3 clk_s up dn and_tree

* routes to and from the slices, as estimated for the macro
cup_b0 up_b0 0 40f
cup_b1 up_b1 0 40f
cup_b2 up_b2 0 40f
cup_b3 up_b3 0 40f
cdn_b0 dn_b0 0 40f
cdn_b1 dn_b1 0 40f
cdn_b2 dn_b2 0 40f
cdn_b3 dn_b3 0 40f
cclk_s clk_s 0 150f

* clk_s load
* The eight amplifiers themselves, so the gate and Miller charge of their tails and reset
* devices is real. vload only measures the current. The clk_s wire is cclk_s above.
vload clk_s clk_amp 0
vhigh high 0 {vdd/2+0.02}
vmid mid 0 {vdd/2}
rhigh high in_high 1k
rmid mid in_mid 1k
xamp0 vamp 0 clk_amp in_high in_mid amp_p0 amp_n0 strongarm
xamp1 vamp 0 clk_amp in_mid in_high amp_p1 amp_n1 strongarm
xamp2 vamp 0 clk_amp in_high in_mid amp_p2 amp_n2 strongarm
xamp3 vamp 0 clk_amp in_mid in_high amp_p3 amp_n3 strongarm
xamp4 vamp 0 clk_amp in_high in_mid amp_p4 amp_n4 strongarm
xamp5 vamp 0 clk_amp in_mid in_high amp_p5 amp_n5 strongarm
xamp6 vamp 0 clk_amp in_high in_mid amp_p6 amp_n6 strongarm
xamp7 vamp 0 clk_amp in_mid in_high amp_p7 amp_n7 strongarm

* output loads
cup up 0 20f
cdn dn 0 20f

.control
set num_threads=1
save v(vdda) i(vvdda) i(vload) v(clk) v(clk_s) v(up) v(dn) v(up_b0) v(up_b1) v(dn_b2) v(pd) v(xdut.clk_n) v(xdut.up_eval) v(xdut.vtree) v(xdut.vclk)
tran 20p 5420n 0 0.5n

let failures = 0

* A min, max or avg over a window past the end of the run returns 0 instead of failing.
let run_end = time[length(time)-1]
if run_end < 5419n
  let failures = failures + 1
  echo FAIL run ended early
end

let vsup = -1
meas tran vsup find v(vdda) at=1n
let clkn = v(clk)/vsup
let clksn = v(clk_s)/vsup
let upn = v(up)/vsup
let dnn = v(dn)/vsup
let up0n = v(up_b0)/vsup
let up1n = v(up_b1)/vsup
let dn2n = v(dn_b2)/vsup
let latchn = v(xdut.clk_n)/vsup
let evaln = v(xdut.up_eval)/vsup
let vtreen = v(xdut.vtree)/vsup
let vclkn = v(xdut.vclk)/vsup
let idd = -i(vvdda)
let iload = i(vload)

* clock driver, first edges after the first release
let clk_rise = -1
let clk_fall = -1
meas tran clk_rise trig clkn val=0.5 td=100n rise=1 targ clksn val=0.5 td=100n rise=1
meas tran clk_fall trig clkn val=0.5 td=100n fall=1 targ clksn val=0.5 td=100n fall=1
let clk_s_edge = -1
meas tran clk_s_edge trig clksn val=0.1 td=100n rise=1 targ clksn val=0.9 td=100n rise=1
let clk_rise_ns = clk_rise*1e9
let clk_fall_ns = clk_fall*1e9
let clk_s_edge_ns = clk_s_edge*1e9
if clk_rise_ns <= 0 or clk_rise_ns > 1.0 or clk_fall_ns <= 0 or clk_fall_ns > 1.0 or clk_s_edge_ns <= 0
  let failures = failures + 1
  echo FAIL clock driver delay
end
let clk_s_high_min = -1
let vclk_min = -1
let vtree_min = -1
meas tran clk_s_high_min min clksn from=111.5n to=159n
meas tran vclk_min min vclkn from=100n to=870n
meas tran vtree_min min vtreen from=100n to=870n
if clk_s_high_min < 0.95 or vclk_min < 0.9 or vtree_min < 0.9
  let failures = failures + 1
  echo FAIL rail or clk_s sag
end
let clk_charge = -1
meas tran clk_charge integ iload from=105n to=155n
let clk_load_ff = clk_charge/vsup*1e15
if clk_load_ff <= 0
  let failures = failures + 1
  echo FAIL clk_s load charge
end

* merge and latch delay
let up_delay = -1
let dn_delay = -1
let up_many_delay = -1
meas tran up_delay trig up0n val=0.5 rise=1 targ upn val=0.5 rise=1
meas tran dn_delay trig dn2n val=0.5 rise=1 targ dnn val=0.5 rise=1
meas tran up_many_delay trig up1n val=0.5 rise=1 targ upn val=0.5 rise=2
let up_delay_ns = up_delay*1e9
let dn_delay_ns = dn_delay*1e9
let up_many_delay_ns = up_many_delay*1e9
if up_delay_ns <= 0 or up_delay_ns > 2.5 or dn_delay_ns <= 0 or dn_delay_ns > 2.5 or up_many_delay_ns <= 0 or up_many_delay_ns > 2.5
  let failures = failures + 1
  echo FAIL merge delay
end

* latch shut before the precharge reaches it
let latch_shut = -1
let eval_drop = -2
meas tran latch_shut when latchn=0.5 rise=1 from=155n to=170n
meas tran eval_drop when evaln=0.5 fall=1 from=155n to=170n
let race_margin_ns = (eval_drop - latch_shut)*1e9
if latch_shut < 0 or race_margin_ns < 0.2
  let failures = failures + 1
  echo FAIL latch race at the falling edge
end

* hold until the next rising edge
let up_hold_min = -1
let next_rise = -1
let up_release = -2
meas tran up_hold_min min upn from=158n to=210n
meas tran next_rise when clkn=0.5 rise=1 from=200n to=220n
meas tran up_release when upn=0.5 fall=1 from=158n to=300n
let hold_margin_ns = (up_release - next_rise)*1e9
if next_rise < 0 or up_hold_min < 0.95 or hold_margin_ns < 0
  let failures = failures + 1
  echo FAIL up not held through the falling edge
end

* levels per cycle
let quiet_up0 = 9
let quiet_dn0 = 9
let quiet_dn1 = 9
let quiet_up2 = 9
let quiet_dn4 = 9
let quiet_up6 = 9
let quiet_up7 = 9
let quiet_dn7 = 9
meas tran quiet_up0 max upn from=85n to=112n
meas tran quiet_dn0 max dnn from=85n to=112n
meas tran quiet_dn1 max dnn from=105n to=305n
meas tran quiet_up2 max upn from=215n to=405n
meas tran quiet_dn4 max dnn from=415n to=505n
meas tran quiet_up6 max upn from=615n to=705n
meas tran quiet_up7 max upn from=715n to=805n
meas tran quiet_dn7 max dnn from=715n to=905n
compose quiet values $&quiet_up0 $&quiet_dn0 $&quiet_dn1 $&quiet_up2 $&quiet_dn4 $&quiet_up6 $&quiet_up7 $&quiet_dn7
let glitch_max = vecmax(quiet)
if glitch_max > 0.1
  let failures = failures + 1
  echo FAIL glitch on a quiet output
end
let many_up = -9
let both_up = -9
let both_dn = -9
let pair_dn = -9
let single_up = -9
meas tran many_up min upn from=425n to=510n
meas tran both_up min upn from=525n to=610n
meas tran both_dn min dnn from=525n to=610n
meas tran pair_dn min dnn from=625n to=710n
meas tran single_up min upn from=825n to=880n
compose levels values $&many_up $&both_up $&both_dn $&pair_dn $&single_up
let levels_min = vecmin(levels)
if levels_min < 0.95
  let failures = failures + 1
  echo FAIL output not held high after a decision
end

* power-down clamps, with the clock running in the first and last
let clamp_up0 = 9
let clamp_dn0 = 9
let clamp_clk0 = 9
let clamp_up1 = 9
let clamp_dn1 = 9
let clamp_clk1 = 9
let clamp_up2 = 9
let clamp_dn2 = 9
let clamp_clk2 = 9
meas tran clamp_up0 max upn from=1n to=79n
meas tran clamp_dn0 max dnn from=1n to=79n
meas tran clamp_clk0 max clksn from=1n to=79n
meas tran clamp_up1 max upn from=895n to=4899n
meas tran clamp_dn1 max dnn from=895n to=4899n
meas tran clamp_clk1 max clksn from=895n to=4899n
meas tran clamp_up2 max upn from=5135n to=5219n
meas tran clamp_dn2 max dnn from=5135n to=5219n
meas tran clamp_clk2 max clksn from=5135n to=5219n
compose clamps values $&clamp_up0 $&clamp_dn0 $&clamp_clk0 $&clamp_up1 $&clamp_dn1 $&clamp_clk1 $&clamp_up2 $&clamp_dn2 $&clamp_clk2
let clamp_max = vecmax(clamps)
if clamp_max > 0.1
  let failures = failures + 1
  echo FAIL clamp in power-down
end

* leakage with the clock stopped low
let idd_pd = -1
let idd_pd_early = -1
meas tran idd_pd avg idd from=3900n to=4890n
meas tran idd_pd_early avg idd from=2900n to=3890n
let idd_pd_na = idd_pd*1e9
let idd_pd_early_na = idd_pd_early*1e9
if idd_pd_na <= 0 or idd_pd_na > 5 or idd_pd_early_na <= 0
  let failures = failures + 1
  echo FAIL power-down current
end

* wake-up with the clock stopped low, then restarted
let wake_quiet_up = 9
let wake_quiet_dn = 9
let wake_up = -9
let wake_dn = -9
meas tran wake_quiet_up max upn from=4901n to=5012n
meas tran wake_quiet_dn max dnn from=4901n to=5012n
meas tran wake_up min upn from=5025n to=5110n
meas tran wake_dn min dnn from=5025n to=5110n

* wake-up in the high clock phase
let high_quiet_up = 9
let high_quiet_dn = 9
let high_up = -9
let high_dn = -9
meas tran high_quiet_up max upn from=5221n to=5312n
meas tran high_quiet_dn max dnn from=5221n to=5312n
meas tran high_up min upn from=5325n to=5410n
meas tran high_dn min dnn from=5325n to=5410n
compose wake_quiet values $&wake_quiet_up $&wake_quiet_dn $&high_quiet_up $&high_quiet_dn
compose wake values $&wake_up $&wake_dn $&high_up $&high_dn
let wake_glitch_max = vecmax(wake_quiet)
let wake_min = vecmin(wake)
if wake_glitch_max > 0.1 or wake_min < 0.95
  let failures = failures + 1
  echo FAIL outputs after wake-up
end

* active power over seven cycles with decisions
let idd_active = -1
meas tran idd_active avg idd from=110n to=810n
let power_uw = idd_active*vsup*1e6
if power_uw <= 0 or power_uw > 35
  let failures = failures + 1
  echo FAIL active power
end

print clk_rise_ns clk_fall_ns clk_s_edge_ns clk_s_high_min clk_load_ff vclk_min vtree_min
print up_delay_ns dn_delay_ns up_many_delay_ns
print race_margin_ns hold_margin_ns up_hold_min glitch_max levels_min clamp_max wake_glitch_max wake_min
print idd_pd_na idd_pd_early_na power_uw failures
.endc
.end
