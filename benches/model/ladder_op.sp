model ladder: tap spacing at the corner's supply

* supplies and controls through kit cells
vvdda vdda 0 {vdd}
vvdig vdig 0 {vdd}
vpower_down pd_raw 0 0
xpd pd_raw 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
vfast fast_raw 0 0
xfast fast_raw 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

xladder vdda 0 pd fast vhi vmid vlo ladder

* loads of one slice's taps at rest: the precharge gates' junctions
cload_hi vhi 0 20f
cload_mid vmid 0 20f
cload_lo vlo 0 20f

.control
set num_threads=1
op
let spacing_hi_mv = (v(vhi) - v(vmid))*1000
let spacing_lo_mv = (v(vmid) - v(vlo))*1000
let vmid_v = v(vmid)
echo "spacing_hi_mv = $&spacing_hi_mv"
echo "spacing_lo_mv = $&spacing_lo_mv"
echo "vmid_v = $&vmid_v"
.endc

.end
