* inbuf_ib_direct: IB and its twin measured on their own, a second simulation of the figures of the inbuf_dc bench

.param vwe=0.5 vagnd=0.8 ibias=20n

Vdd vdd 0 {vdd}
Vss vss 0 0

* the bias of the block: IBIAS into the diode, copied at 20 nA into the sink string NB
Ibias bias 0 {ibias}
Xdiode bias bias vdd vdd device_p_bias
Xcopy1 nb bias vdd vdd device_p_bias
Xnb1 nb1 nb vss vss device_n_sink
Xnb2 nb2 nb nb1 vss device_n_sink
Xnb3 nb3 nb nb2 vss device_n_sink
Xnb4 nb4 nb nb3 vss device_n_sink
Xnb5 nb5 nb nb4 vss device_n_sink
Xnb6 nb nb nb5 vss device_n_sink

* the copy into P0, P0, and the string mirrors with N1's drain held at VWE and P1's at VAGND
Xps1 ps1 nb vss vss device_n_sink
Xps2 ps2 nb ps1 vss device_n_sink
Xps3 ps3 nb ps2 vss device_n_sink
Xps4 ps4 nb ps3 vss device_n_sink
Xps5 ps5 nb ps4 vss device_n_sink
Xps6 p0 nb ps5 vss device_n_sink
Xp0a p0m p0 vdd vdd device_p_narrow
Xp0b p0 p0 p0m vdd device_p_narrow
Xpa twin n0 p0 vdd string_p_ib
Xpb twin n0 p0 vdd string_p_ib
Xna n0 sink vss string_n_ib
Xnb n0 sink vss string_n_ib
Vsink sink 0 {vwe}
Vtwin twin 0 {vagnd}

.control
set num_threads=1
op
let ib_na = -i(vsink) * 1e9
let twin_na = i(vtwin) * 1e9
let ib_diff_pct = (twin_na / ib_na - 1) * 100
print ib_na
print twin_na
print ib_diff_pct
.endc

.end
