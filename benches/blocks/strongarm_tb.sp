strongarm block testbench: delay, kickback, energy, clock load, offset

.include build/blocks/strongarm/corner.spice
.include circuits/strongarm.spice
.include circuits/sr_latch.spice

* tap selects the reference: -1 for the low ladder tap, +1 for the high one
.param tap=-1
.param vref={vdd*(0.5+tap*0.05/1.8)}
.param odscale={1-MC_MM_SWITCH}
.param ramp={MC_MM_SWITCH}

* supplies
vsa vdda 0 {vdd}
vsr vddl 0 {vdd}
vdig vddd 0 {vdd}
vss vssa 0 0

* clock through a kit buffer
* the other seven amplifiers on the shared buffer are a lumped capacitor
vclk clkin 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
xclkbuf clkin vssa vssa vddd vddd clkbuf sky130_fd_sc_hd__clkbuf_4
vclkm clkbuf clk 0
cclkload clkbuf vssa 140f

* inputs through 1 kOhm
* in offset mode the inp source ramps 0.5 mV per cycle from -15 mV
vsinp sinp 0 pwl(0 {vref} 5n {vref} 5.5n {vref+0.005*odscale} 25n {vref+0.005*odscale} 25.5n {vref} 45n {vref} 45.5n {vref} 65n {vref} 65.5n {vref+0.005*odscale} 85n {vref+0.005*odscale} 85.5n {vref+0.02*odscale} 105n {vref+0.02*odscale} 105.5n {vref} 125n {vref} 125.5n {vref} 145n {vref} 145.5n {vref+0.02*odscale} 165n {vref+0.02*odscale} 165.5n {vref+0.05*odscale} 185n {vref+0.05*odscale} 185.5n {vref} 205n {vref} 205.5n {vref} 225n {vref} 225.5n {vref+0.05*odscale})
vramp rinp sinp pwl(0 {-0.01525*ramp} 1220n {0.01525*ramp})
rinp rinp inp 1k
vsinn sinn 0 pwl(0 {vref} 5n {vref} 5.5n {vref} 25n {vref} 25.5n {vref+0.005*odscale} 45n {vref+0.005*odscale} 45.5n {vref+0.005*odscale} 65n {vref+0.005*odscale} 65.5n {vref} 85n {vref} 85.5n {vref} 105n {vref} 105.5n {vref+0.02*odscale} 125n {vref+0.02*odscale} 125.5n {vref+0.02*odscale} 145n {vref+0.02*odscale} 145.5n {vref} 165n {vref} 165.5n {vref} 185n {vref} 185.5n {vref+0.05*odscale} 205n {vref+0.05*odscale} 205.5n {vref+0.05*odscale} 225n {vref+0.05*odscale} 225.5n {vref})
rinn sinn inn 1k

xsa vdda vssa clk inp inn outp outn strongarm

* identical loads on both outputs
xlatch vddl vssa outp outn q sr_latch
cq q vssa 20f
xdone outp outn vssa vssa vddd vddd done sky130_fd_sc_hd__or2_1
xtreep vssa outp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtreen vssa outn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwirep outp vssa 40f
cwiren outn vssa 40f

.control
set num_threads=1
save v(vdda) v(clk) v(outp) v(outn) v(q) i(vsa) i(vsinp) i(vsinn) i(vclkm) v(mmflag)
let failures = 0

op
let mm = v(mmflag)
if mm gt 0.5
  goto offset
end

* decisions at both ladder taps
set failed = 0
foreach tapvalue -1 1
  alterparam tap=$tapvalue
  reset
  tran 20p 250n
  compose signs values 1 (-1) (-1) 1 1 (-1) (-1) 1 1 (-1) (-1) 1
  compose overdrive values 5 5 5 5 20 20 20 20 50 50 50 50
  let failures = $failed
  meas tran vsup find v(vdda) at=1n
  let half = vsup/2
  let k = 0
  while k lt 12
    let s = signs[k]
    let tk = 10e-9 + 20e-9*k
    let tstart = tk - 1e-9
    let tend = tk + 9.5e-9
    let tkick = tk + 0.6e-9
    let thold = tk + 19e-9
    let tcyc = tk - 5e-9
    let tnext = tk + 15e-9
    let tclk0 = tk - 0.5e-9
    let tclk1 = tk + 2e-9
    let dly = -1
    let lose = -1
    if s gt 0
      meas tran dly trig v(clk) val=$&half td=$&tstart rise=1 targ v(outp) val=$&half td=$&tstart rise=1
      meas tran lose max v(outn) from=$&tstart to=$&tend
    else
      meas tran dly trig v(clk) val=$&half td=$&tstart rise=1 targ v(outn) val=$&half td=$&tstart rise=1
      meas tran lose max v(outp) from=$&tstart to=$&tend
    end
    let qdec = -1
    let qhold = -1
    let qsa = 0
    let kp0 = 0
    let kn0 = 0
    let kp1 = 0
    let kn1 = 0
    let qclk = 0
    meas tran qdec find v(q) at=$&tend
    meas tran qhold find v(q) at=$&thold
    meas tran qsa integ i(vsa) from=$&tcyc to=$&tnext
    meas tran kp0 integ i(vsinp) from=$&tclk0 to=$&tkick
    meas tran kn0 integ i(vsinn) from=$&tclk0 to=$&tkick
    meas tran kp1 integ i(vsinp) from=$&tclk0 to=$&tend
    meas tran kn1 integ i(vsinn) from=$&tclk0 to=$&tend
    meas tran qclk integ i(vclkm) from=$&tclk0 to=$&tclk1
    let delay_ns = dly*1e9
    let loser_v = lose
    let energy_pj = -qsa*vsup*1e12
    let kick_inp_fc = -kp0*1e15
    let kick_inn_fc = -kn0*1e15
    let held_inp_fc = -kp1*1e15
    let held_inn_fc = -kn1*1e15
    let clk_pin_ff = qclk/vsup*1e15
    let od = overdrive[k]*s
    let qwant = vsup*(s gt 0)
    if dly lt 0 or lose lt 0 or qdec lt 0 or qhold lt 0
      let failures = failures + 1
      echo "cycle $&k missing measure"
    end
    if abs(qdec - qwant) gt 0.2*vsup or abs(qhold - qwant) gt 0.2*vsup or lose gt 0.2*vsup or delay_ns gt 3
      let failures = failures + 1
      echo "cycle $&k failed"
    end
    echo "tap $tapvalue cycle $&k od_mv = $&od delay_ns = $&delay_ns loser_v = $&loser_v q = $&qdec q_hold = $&qhold energy_pj = $&energy_pj kick_inp_fc = $&kick_inp_fc kick_inn_fc = $&kick_inn_fc kick_inp_high_fc = $&held_inp_fc kick_inn_high_fc = $&held_inn_fc clk_pin_ff = $&clk_pin_ff"
    let k = k + 1
  end
  set failed = "$&failures"
end
echo "failures = $failed"
quit

* offset: first cycle of the ramp that outp wins
label offset
tran 20p 1230n
meas tran vsup find v(vdda) at=1n
let half = vsup/2
let k = 0
let first = -1
let flips = 0
let last = 0
let missing = 0
while k lt 61
  let tend = 10e-9 + 20e-9*k + 9.5e-9
  let vp = -1
  let vn = -1
  meas tran vp find v(outp) at=$&tend
  meas tran vn find v(outn) at=$&tend
  if vp lt 0 or vn lt 0
    let missing = missing + 1
  end
  let up = (vp gt half)
  if (vp gt half) eq (vn gt half)
    let missing = missing + 1
  end
  if k gt 0
    if up ne last
      let flips = flips + 1
    end
  end
  if up and (first lt 0)
    let first = k
  end
  let last = up
  let k = k + 1
end
let offset_mv = -15 + 0.5*first - 0.25
if first lt 1 or flips ne 1 or missing gt 0
  let failures = failures + 1
end
echo "offset_mv = $&offset_mv flips = $&flips missing = $&missing"
echo "failures = $&failures"
quit
.endc

vmm mmflag 0 {MC_MM_SWITCH}

.end
