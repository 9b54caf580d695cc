* inbuf_dc bench: the input buffer alone with Rct on IN, its offset, IB against its twin and a DC sweep of the electrode current
* a template: benches/inbuf_dc.tcl fills in the marked lines for the netlist that signoff gives
.include @HEADER@
.include @NETLIST@

.param vagnd=0.8 vwe=0.5 ibias=20n rct=1meg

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

* electrode current into IN, and the charge-transfer resistance to the solution at VWE
Iin 0 in dc 0
Rct in rct {rct}
Vrct rct we 0

* temperature of the run, for the weak-inversion saturation voltage
Btemp temp 0 v = temper

.control
set num_threads=1
set wr_singlescale

* saturation margins at the ends and the middle of the range
let margin = 1
foreach current -50n 0 50n
  alter iin dc = $current
  op
  let ut = 8.617e-5 * (v(temp) + 273.15)
  let floor = 4 * ut
  * every device that must saturate, found by its nets in benches/inbuf_dc.tcl
@PROBES@
  echo "electrode current $current"
  print v(xdut.gate) v(xdut.x) v(xdut.tail) v(xdut.fr) least
  if least < margin
    let margin = least
  end
end
let sat_margin_mv = margin * 1000
print sat_margin_mv

* offset and IB at zero electrode current; IB is the common-gate current less the current
* that the offset drives through Rct
alter iin dc = 0
op
let vos_mv = (v(in) - v(we)) * 1000
let vos_abs_mv = abs(vos_mv)
let ib = -i(vout) - i(vrct)
let ib_na = ib * 1e9
let twin_na = i(vtwin) * 1e9
let ib_diff_pct = (i(vtwin) / ib - 1) * 100
let ib_match_pct = abs(ib_diff_pct)
let idd_ua = -i(vdd) * 1e6
print vos_mv
print vos_abs_mv
print ib_na
print twin_na
print ib_diff_pct
print ib_match_pct
print idd_ua

* current delivered into N over the INL row's 17 currents, in LSB of Iref Tclk / t1 with
* Iref = IBIAS, Tclk = 0.5 us and t1 = 40 us
dc iin -50n 50n 6.25n
let delivered_lsb = (i(vtwin) + i(vout)) / (i(vbias) * 0.5u / 40u)
wrdata inbuf_dc delivered_lsb
.endc

.end
