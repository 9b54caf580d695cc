* offset bench: input offset of the integrator amplifier as a follower at VAGND

.param vagnd=0.8 ibias=20n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vagnd agnd 0 {vagnd}
Ibias ibias 0 {ibias}
Xdut out agnd out ibias vdd vss opamp

.control
set num_threads=1
op
let vos_mv = (v(out) - v(agnd)) * 1000
print vos_mv
.endc

.end
