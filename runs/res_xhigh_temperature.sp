* one res_xhigh_po_0p35 segment of 0.35 x 10 um at -10, 27 and 70 C

Vprobe head 0 dc 10m
Xprobe head 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10.0

.control
set num_threads=1
option temp = -10
op
let ohm_cold = -v(head) / i(vprobe)
print ohm_cold
option temp = 27
op
let ohm_27 = -v(head) / i(vprobe)
print ohm_27
option temp = 70
op
let ohm_hot = -v(head) / i(vprobe)
print ohm_hot
.endc
.end
