* one slice held by preset with its pad, tree and latch loads, for the model's decks

* supplies and controls through kit cells
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}
vclock clock_raw 0 0
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
vpreset preset_raw 0 {vdd}
xpreset preset_raw 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
vpower_down pd_raw 0 0
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
vfast fast_raw 0 0
xfast fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* sensor at rest, the input of the noise runs
vsensor sensor 0 0 ac 1
rsensor sensor electrode 5k
ccouple electrode pad {coupling_100mv}

xdut vdda 0 pad clk pd fast preset up_b dn_b hit_up hit_dn rx_slice
cplate pad 0 181.6f $ plate and route, from the drawn macro's extraction (scripts/budget.py)

* tree input and wire
xtree_up 0 up_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtree_dn 0 dn_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_up up_b 0 40f
cwire_dn dn_b 0 40f
chit_up hit_up 0 5f
chit_dn hit_dn 0 5f
