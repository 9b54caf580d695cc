* op bench: operating point of the integrator amplifier, tail headroom and saturation margins
* a template: benches/op.tcl fills in the marked lines for the netlist that signoff gives
.include @HEADER@
.include @NETLIST@

.param vagnd=0.8 ibias=20n

Vdd vdd 0 {vdd}
Vss vss 0 0
Vagnd agnd 0 {vagnd}
Ibias ibias 0 {ibias}
Xdut inn agnd out ibias vdd vss opamp

* output held at VAGND + shift by a follower through a level shift
Vshift out fb 0
Rfb fb inn 1

* temperature of the run, for the weak-inversion saturation voltage
Btemp temp 0 v = temper

.control
set num_threads=1
let margin = 1
let tail_vsd = 1
foreach shift -0.47 0 0.47
  alter vshift dc = $shift
  op
  let ut = 8.617e-5 * (v(temp) + 273.15)
  let floor = 4 * ut
  let vsd = v(vdd) - v(xdut.tail)
  if $shift = 0
    let tail_vsd = vsd
  end
  * every device that must saturate, found by its nets in benches/op.tcl
@PROBES@
  echo "shift $shift"
  print v(out) vsd least
  if least < margin
    let margin = least
  end
end
let sat_margin_mv = margin * 1000
let tail_vsd_mv = tail_vsd * 1000
print tail_vsd_mv
print sat_margin_mv

* branch currents with the output at VAGND
alter vshift dc = 0
op
let first_stage_ua = 1e6 * (@FIRST@)
let second_stage_ua = 1e6 * (@SECOND@)
let idd_ua = -i(vdd) * 1e6
print first_stage_ua
print second_stage_ua
print idd_ua
.endc

.end
