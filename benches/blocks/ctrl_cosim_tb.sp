rx_ctrl wake-up testbench, Icarus through d_cosim, with the transistor and_tree
.include build/blocks/ctrl_cosim/corner.spice
.include circuits/and_tree.spice

* controller with its bridges and output buffers
* The 300 ps d_cosim delay stands for the flops' clock to output, in place of the 1 ns default.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl"] delay=300p
.include benches/ctrl_host.inc

* slice output stage, fed from a kit cell
.subckt slice_output in out vdig vslice
xinv in 0 0 vdig vdig drive sky130_fd_sc_hd__inv_1
xn out drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out drive vslice vslice sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* supplies
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}
vvslice vslice 0 {vdd}

* clock, rising at every 100 ns, stopped low from 2750 ns to 5100 ns
vclock clock_raw 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
venable clock_enable 0 pwl(0 {vdd} 2770n {vdd} 2770.5n 0 5060n 0 5060.5n {vdd})
xgate clock_raw clock_enable 0 0 vdig vdig clock_gated sky130_fd_sc_hd__and2_2
xclk clock_gated 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* reset and sleep
* releases at 1010, 2098, 5060 and 6010 ns, sleeps at 1710, 2710 and 5610 ns
vreset reset_raw 0 pwl(0 0 40n 0 40.5n {vdd})
xreset reset_raw 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2
vsleep sleep_raw 0 pwl(0 {vdd} 1010n {vdd} 1010.5n 0 1710n 0 1710.5n {vdd} 2098n {vdd} 2098.5n 0
+ 2710n 0 2710.5n {vdd} 5060n {vdd} 5060.5n 0 5610n 0 5610.5n {vdd} 6010n {vdd} 6010.5n 0)
xsleep sleep_raw 0 0 vdig vdig sleep sky130_fd_sc_hd__buf_2

* slice decisions, 3 ns after the rising edge until 2 ns after the falling edge
* The sensor alternates from the first edge that a wake can see. It rests low at the sleeps
* at 1710 and 2710 ns and high at the one at 5610 ns. After that last wake it stays high for
* one cycle with ready up, so valid must wait, and it fires UP and DN together at 6800 ns.
vdecide_up decide_up 0 pwl(0 0 1303n 0 1303.3n {vdd} 1352n {vdd} 1352.3n 0 1503n 0 1503.3n {vdd} 1552n {vdd} 1552.3n 0
+ 2303n 0 2303.3n {vdd} 2352n {vdd} 2352.3n 0 2503n 0 2503.3n {vdd} 2552n {vdd} 2552.3n 0
+ 5303n 0 5303.3n {vdd} 5352n {vdd} 5352.3n 0 5503n 0 5503.3n {vdd} 5552n {vdd} 5552.3n 0
+ 6503n 0 6503.3n {vdd} 6552n {vdd} 6552.3n 0 6703n 0 6703.3n {vdd} 6752n {vdd} 6752.3n 0
+ 6803n 0 6803.3n {vdd} 6852n {vdd} 6852.3n 0)
vdecide_dn decide_dn 0 pwl(0 0 1403n 0 1403.3n {vdd} 1452n {vdd} 1452.3n 0 1603n 0 1603.3n {vdd} 1652n {vdd} 1652.3n 0
+ 2403n 0 2403.3n {vdd} 2452n {vdd} 2452.3n 0 2603n 0 2603.3n {vdd} 2652n {vdd} 2652.3n 0
+ 5403n 0 5403.3n {vdd} 5452n {vdd} 5452.3n 0
+ 6403n 0 6403.3n {vdd} 6452n {vdd} 6452.3n 0 6603n 0 6603.3n {vdd} 6652n {vdd} 6652.3n 0
+ 6803n 0 6803.3n {vdd} 6852n {vdd} 6852.3n 0)
xsup0 decide_up up_b0 vdig vslice slice_output
xsup1 decide_up up_b1 vdig vslice slice_output
xsup2 decide_up up_b2 vdig vslice slice_output
xsup3 decide_up up_b3 vdig vslice slice_output
xsdn0 decide_dn dn_b0 vdig vslice slice_output
xsdn1 decide_dn dn_b1 vdig vslice slice_output
xsdn2 decide_dn dn_b2 vdig vslice slice_output
xsdn3 decide_dn dn_b3 vdig vslice slice_output

xtree vdda 0 clk pd up_b0 up_b1 up_b2 up_b3 dn_b0 dn_b1 dn_b2 dn_b3 clk_s up dn and_tree
xctrl clk rst_n sleep up dn pd fast preset data valid ready err vdig rx_ctrl_host

* loads
* eight amplifier tails on clk_s, and estimates for the four slices on pd, fast and preset
ctails clk_s 0 350f
cup up 0 20f
cdn dn 0 20f
cpd pd 0 1p
cfast fast 0 200f
cpreset preset 0 400f
cdata data 0 10f
cvalid valid 0 10f
cready ready 0 10f
cerr err 0 10f

.control
set num_threads=1
save v(vdda) v(clk) v(sleep) v(up) v(dn) v(pd) v(fast) v(preset) v(data) v(valid) v(ready) v(err)
tran 20p 6900n 0 0.5n

let failures = 0
meas tran vsup find v(vdda) at=1n
let clkn = v(clk)/vsup
let sleepn = v(sleep)/vsup
let pdn = v(pd)/vsup
let fastn = v(fast)/vsup
let presetn = v(preset)/vsup
let datan = v(data)/vsup
let validn = v(valid)/vsup
let readyn = v(ready)/vsup
let errn = v(err)/vsup

* wake cases
* Each event is held to its nominal time from the release, with 3 ns for the cells and bridges.
compose release_at values 1010n 2098n 5060n 6010n
compose fast_nominal values 190n 102n 140n 190n
compose preset_nominal values 240n 152n 190n 240n
compose valid_nominal values 340n 252n 290n 440n
compose first_bit values 1 1 1 0
let wake_ns = -1
let index = 0
foreach number 1 2 3 4
  let release = release_at[index]
  let window_end = release + 600n
  let release_time = -1
  let pd_fall = -1
  let fast_rise = -1
  let fast_fall = -1
  let preset_fall = -1
  let ready_rise = -1
  let valid_rise = -1
  meas tran release_time when sleepn=0.5 fall=1 from=$&release to=$&window_end
  meas tran pd_fall when pdn=0.5 fall=1 from=$&release to=$&window_end
  meas tran fast_rise when fastn=0.5 rise=1 from=$&release to=$&window_end
  meas tran fast_fall when fastn=0.5 fall=1 from=$&release to=$&window_end
  meas tran preset_fall when presetn=0.5 fall=1 from=$&release to=$&window_end
  meas tran ready_rise when readyn=0.5 rise=1 from=$&release to=$&window_end
  meas tran valid_rise when validn=0.5 rise=1 from=$&release to=$&window_end
  let pd_ns = (pd_fall - release_time)*1e9
  let fast_ns = (fast_fall - fast_rise)*1e9
  let preset_ns = (preset_fall - release_time)*1e9
  let ready_ns = (ready_rise - release_time)*1e9
  let valid_ns = (valid_rise - release_time)*1e9
  echo wake{$number}_pd_ns = $&pd_ns
  echo wake{$number}_fast_ns = $&fast_ns
  echo wake{$number}_preset_ns = $&preset_ns
  echo wake{$number}_ready_ns = $&ready_ns
  echo wake{$number}_valid_ns = $&valid_ns

  if release_time < 0 or pd_fall < 0 or fast_rise < 0 or fast_fall < 0 or preset_fall < 0 or ready_rise < 0 or valid_rise < 0
    let failures = failures + 1
    echo FAIL wake $number event missing
  else
    let fast_on_ns = (fast_rise - release_time)*1e9
    if pd_ns > 3 or fast_on_ns > 3
      let failures = failures + 1
      echo FAIL wake $number pd or fast late after the release
    end
    let fast_error = fast_ns - fast_nominal[index]*1e9
    if fast_ns < 100 or fast_error < -3 or fast_error > 3
      let failures = failures + 1
      echo FAIL wake $number fast window
    end
    let preset_error = preset_ns - preset_nominal[index]*1e9
    let ready_error = ready_ns - preset_nominal[index]*1e9
    if preset_error < -0.5 or preset_error > 3 or ready_error < -0.5 or ready_error > 3
      let failures = failures + 1
      echo FAIL wake $number preset or ready off its edge
    end
    let valid_error = valid_ns - valid_nominal[index]*1e9
    if valid_error < -0.5 or valid_error > 3 or valid_ns > 500
      let failures = failures + 1
      echo FAIL wake $number first valid bit off its edge
    end
    let early_end = release + valid_nominal[index] - 5n
    let early_valid = 2
    meas tran early_valid max validn from=$&release to=$&early_end
    if early_valid > 0.5
      let failures = failures + 1
      echo FAIL wake $number valid before the first decision
    end
    let first_sample = valid_rise + 5n
    let first_data = -1
    meas tran first_data find datan at=$&first_sample
    if abs(first_data - first_bit[index]) > 0.5
      let failures = failures + 1
      echo FAIL wake $number first valid bit wrong
    end
    if valid_ns > wake_ns
      let wake_ns = valid_ns
    end
  end
  let index = index + 1
end

* received bits
* Each bit is read 10 ns after its falling edge.
compose bit_at values 1350n 1450n 1550n 1650n 2350n 2450n 2550n 2650n 5350n 5450n 5550n 6450n 6550n 6650n 6750n 6850n
compose bit_value values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1
compose bit_err values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1
let bit_errors = 0
let index = 0
repeat 16
  let sample = bit_at[index] + 10n
  let bit_data = -1
  let bit_valid = -1
  let bit_flag = -1
  meas tran bit_data find datan at=$&sample
  meas tran bit_valid find validn at=$&sample
  meas tran bit_flag find errn at=$&sample
  if abs(bit_data - bit_value[index]) > 0.5 or bit_valid < 0.5 or abs(bit_flag - bit_err[index]) > 0.5
    let bit_errors = bit_errors + 1
  end
  let index = index + 1
end
if bit_errors > 0
  let failures = failures + 1
  echo FAIL received bits
end

* err stays low outside the cycle with both decisions
let err_max = -1
meas tran err_max max errn from=100n to=6840n
if err_max > 0.5 or err_max < 0
  let failures = failures + 1
  echo FAIL err outside the double decision
end

* sleeps
* Every output must settle without a clock edge, well inside the 40 ns before the clock may
* stop. The second sleep stops the clock low before another rising edge can see it.
compose sleep_at values 1710n 2710n 5610n
let pd_sleep_max_ns = -1
let index = 0
foreach sleep_case 1 2 3
  let start = sleep_at[index]
  let settled = start + 10n
  let window_end = start + 40n
  let sleep_rise = -1
  let pd_rise = -1
  meas tran sleep_rise when sleepn=0.5 rise=1 from=$&start to=$&window_end
  meas tran pd_rise when pdn=0.5 rise=1 from=$&start to=$&window_end
  let pd_sleep_ns = (pd_rise - sleep_rise)*1e9
  echo sleep{$sleep_case}_pd_ns = $&pd_sleep_ns
  let asleep_pd = -1
  let asleep_fast = -1
  let asleep_preset = -1
  let asleep_ready = -1
  let asleep_valid = -1
  let asleep_data = -1
  meas tran asleep_pd find pdn at=$&settled
  meas tran asleep_fast find fastn at=$&settled
  meas tran asleep_preset find presetn at=$&settled
  meas tran asleep_ready find readyn at=$&settled
  meas tran asleep_valid find validn at=$&settled
  meas tran asleep_data find datan at=$&settled
  if sleep_rise < 0 or pd_rise < 0 or pd_sleep_ns > 5
    let failures = failures + 1
    echo FAIL sleep $sleep_case pd late or missing
  end
  if asleep_fast < -0.5 or asleep_ready < -0.5 or asleep_valid < -0.5 or asleep_data < -0.5
    let failures = failures + 1
    echo FAIL sleep $sleep_case level missing
  end
  if asleep_pd < 0.5 or asleep_preset < 0.5 or asleep_fast > 0.5 or asleep_ready > 0.5 or asleep_valid > 0.5 or asleep_data > 0.5
    let failures = failures + 1
    echo FAIL sleep $sleep_case outputs not cleared at once
  end
  if pd_sleep_ns > pd_sleep_max_ns
    let pd_sleep_max_ns = pd_sleep_ns
  end
  let index = index + 1
end
let stopped_max = -1
meas tran stopped_max max clkn from=2760n to=5055n
if stopped_max > 0.1 or stopped_max < -0.1
  let failures = failures + 1
  echo FAIL clock not stopped during the second sleep
end

print wake_ns pd_sleep_max_ns bit_errors err_max stopped_max failures
.endc
.end
