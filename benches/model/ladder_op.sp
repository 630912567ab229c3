model ladder: tap spacing of one slice at the corner's supply, read on the slice's own tap nodes

.include $ROOT/benches/coupling.inc
.include $ROOT/circuits/rx_slice.spice
.include $ROOT/benches/model/slice_at_rest.inc

.control
set num_threads=1
save v(xdut.vhi) v(xdut.vmid) v(xdut.vlo)
* a transient from the operating point, because a failed one would silently become a
* transient start; the taps are read after 2 us held by preset
tran 1n 2u
let last = length(time) - 1
let vhi_v = v(xdut.vhi)[last]
let vmid_v = v(xdut.vmid)[last]
let vlo_v = v(xdut.vlo)[last]
let spacing_hi_mv = (vhi_v - vmid_v)*1000
let spacing_lo_mv = (vmid_v - vlo_v)*1000
echo "spacing_hi_mv = $&spacing_hi_mv"
echo "spacing_lo_mv = $&spacing_lo_mv"
echo "vmid_v = $&vmid_v"
.endc

.end
