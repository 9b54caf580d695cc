* res_xhigh bench: resistance between R0 and R1 at a 10 mV drop

Vr r0 0 dc 10m
Xr r0 0 0 res_xhigh

.control
set num_threads=1
op
let res_xhigh_ohm = -v(r0) / i(vr)
print res_xhigh_ohm
.endc

.end
