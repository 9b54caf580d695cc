* settling bench: the electrode current steps from -50 to +50 nA at a frame boundary and back, with the Randles model on IN

.param vagnd=0.8 vwe=0.5 ibias=20n rs=275 cdl=10n rct=1meg

Vdd vdd 0 {vdd}
Vss vss 0 0
Vwe we 0 {vwe}
Ibias bias 0 {ibias}
Vbias ibias bias 0
Xdut in in we out twin ibias vdd vss inbuf

* integrator node held at VAGND, both outputs read through zero-volt sources
Vn n 0 {vagnd}
Vout out n 0
Vtwin twin n 0

* electrode: Rs in series with Cdl parallel to Rct, the solution at VWE; the step at 0 and
* back at 400 us, each at a frame boundary
Rs in electrode {rs}
Cdl electrode we {cdl}
Rct electrode we {rct}
Istep 0 in pwl(0 -50n 100n 50n 400u 50n 400.1u -50n)
Isettled 0 in dc 0

.control
set num_threads=1
set wr_singlescale

* settled currents into N at -50 and +50 nA
op
let delivered = i(vtwin) + i(vout)
set minus = $&delivered
alter isettled dc = 100n
op
let delivered = i(vtwin) + i(vout)
set plus = $&delivered
alter isettled dc = 0

* error currents in LSB of charge per second, one LSB being Iref Tclk = IBIAS x 0.5 us;
* the frames start at 200 us and 600 us, and their t1 at 205 us and 605 us
tran 0.2u 650u 0 0.5u
let lsb = i(vbias) * 0.5u
let settle_up = (i(vtwin) + i(vout) - $plus) / lsb
let settle_down = (i(vtwin) + i(vout) - $minus) / lsb
wrdata settle_up settle_up
wrdata settle_down settle_down
.endc

.end
