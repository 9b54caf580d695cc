* dcgain bench: open-loop gain of the integrator amplifier at 1 Hz, output held by a DC servo

.param vagnd=0.8 ibias=20n vout=0 rct=1meg

Vdd vdd 0 {vdd}
Vss vss 0 0
Vagnd agnd 0 {vagnd}
Ibias ibias 0 {ibias}
Xdut inn agnd out ibias vdd vss opamp

* the feedback array loads the output as in the integrator
Xcf inn out mim_4x4

* servo: at DC the output follows VAGND + vout, from 10 mHz up the input is driven alone
Vshift out fb {vout}
Lservo fb inn 1e12
Cdrive inn drive 1
Vdrive drive 0 dc 0 ac 1

* electrode load on its own: it reaches N only through the input buffer, which is not built yet
Vwe we 0 0.5
Rct we 0 {rct}

.control
set num_threads=1
op
let vint_mv = (v(out) - v(agnd)) * 1000
print vint_mv
ac dec 10 0.1 10
let gain = db(v(out) / v(drive))
meas ac gain_db find gain at=1
.endc

.end
