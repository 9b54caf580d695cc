* inbuf_hand: gate-source voltage of the common-gate device at the ends and the middle of its range, and the gain of the buffer amplifier

.param vwe=0.5 ibias=20n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vwe we 0 {vwe}

* the common-gate device alone as a diode, source at VWE
Icg vdd gate dc 300n
Xcg gate gate we vss device_n_cg

* the buffer with IN held at VWE and SENSE moved by 0.1 mV either side of it
Ibias bias 0 {ibias}
Xdut we sense we out twin bias vdd vss inbuf
Vsense sense 0 {vwe}
Vout out 0 0.8
Vtwin twin 0 0.8

.control
set num_threads=1
alter icg dc = LOW
op
let vgs_low = v(gate) - v(we)
print vgs_low
alter icg dc = HIGH
op
let vgs_high = v(gate) - v(we)
print vgs_high
alter icg dc = MIDDLE
op
let vgs_middle = v(gate) - v(we)
print vgs_middle
alter vsense dc = 0.4999
op
let below = v(xdut.gate)
set below = $&below
alter vsense dc = 0.5001
op
let gain = ($below - v(xdut.gate)) / 0.2m
print gain
.endc

.end
