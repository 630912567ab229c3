* rx_macro fed through kit cells and sensor legs, with its next stage as load
* The deck gives clock_raw, preset_raw, pd_raw, fast_raw, sensor0 to sensor3 and ccouple.
xclk clock_raw 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
xpreset preset_raw 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
xfast fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* sensor legs
rsensor0 sensor0 electrode0 5k
rsensor1 sensor1 electrode1 5k
rsensor2 sensor2 electrode2 5k
rsensor3 sensor3 electrode3 5k
ccouple0 electrode0 pad0 {ccouple}
ccouple1 electrode1 pad1 {ccouple}
ccouple2 electrode2 pad2 {ccouple}
ccouple3 electrode3 pad3 {ccouple}

xdut vdda 0 pad0 pad1 pad2 pad3 clk pd fast preset up dn hit_up0 hit_up1 hit_up2 hit_up3
+ hit_dn0 hit_dn1 hit_dn2 hit_dn3 rx_macro

* controller inputs and wire
xload_up up 0 0 vdig vdig up_in sky130_fd_sc_hd__buf_2
xload_dn dn 0 0 vdig vdig dn_in sky130_fd_sc_hd__buf_2
cwire_up up 0 10f
cwire_dn dn 0 10f
chit_up0 hit_up0 0 5f
chit_up1 hit_up1 0 5f
chit_up2 hit_up2 0 5f
chit_up3 hit_up3 0 5f
chit_dn0 hit_dn0 0 5f
chit_dn1 hit_dn1 0 5f
chit_dn2 hit_dn2 0 5f
chit_dn3 hit_dn3 0 5f
