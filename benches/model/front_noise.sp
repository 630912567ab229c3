model front-end noise: the StrongARM's input pair and tail at their evaluation bias

* The pair integrates with its drains near vdda and the tail fully on, until the latch
* takes over. A DC operating point of the whole amplifier with clk high is its latched or
* balanced state instead, with the pair in triode, so the pair and tail are placed here
* alone with the sizes of circuits/strongarm.spice (tests/test_model.py compares them), and
* the drains are held near vdda by noiseless 1 kOhm loads. The input-referred density is
* integrated up to 2 GHz, the noise bandwidth 1/(2 T) of an integration time T of 0.25 ns.
* The amplifiers decide in 0.7 to 4.6 ns, so the band is wide and the estimate high.

* supplies and clock through kit cells
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}
vclock clock_raw 0 {vdd}
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4

* both inputs on vmid, the noise analysis's input on inp
vmid mid 0 {vdd/2}
vinp mid inp_source 0 ac 1
rinp inp_source inp 1k noisy=0
rinn mid inn 1k noisy=0

* tail and input pair
xtail tail clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp dp inp tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn dn inn tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
rload_p vdda dp 1k noisy=0
rload_n vdda dn 1k noisy=0

.control
set num_threads=1
op
let drain_v = v(dp)
let tail_ua = (v(vdda) - v(dp))*2e-3*1e6
echo "front_drain_v = $&drain_v"
echo "front_tail_ua = $&tail_ua"
noise v(dp, dn) vinp dec 20 1k 2G
setplot noise2
let front_noise_uv = inoise_total*1e6
echo "front_noise_uv = $&front_noise_uv"
.endc

.end
