* op bench: operating point of the integrator amplifier, tail headroom and saturation margins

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
  * drain-side gate of every group that must saturate
  let m_tail = abs(@m.xdut.xtail.xu0_1_1.msky130_fd_pr__pfet_01v8[vds]) - max(abs(@m.xdut.xtail.xu0_1_1.msky130_fd_pr__pfet_01v8[vdsat]), floor)
  let m_quad_a = abs(@m.xdut.xquad.xu0_2_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - max(abs(@m.xdut.xquad.xu0_2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]), floor)
  let m_quad_b = abs(@m.xdut.xquad.xu0_1_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - max(abs(@m.xdut.xquad.xu0_1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]), floor)
  let m_load = abs(@m.xdut.xload.xu0_2_4.msky130_fd_pr__nfet_01v8[vds]) - max(abs(@m.xdut.xload.xu0_2_4.msky130_fd_pr__nfet_01v8[vdsat]), floor)
  let m_stage = abs(@m.xdut.xstage.xu_1.msky130_fd_pr__nfet_01v8[vds]) - max(abs(@m.xdut.xstage.xu_1.msky130_fd_pr__nfet_01v8[vdsat]), floor)
  let m_source = abs(@m.xdut.xsource.xu0_1_1.msky130_fd_pr__pfet_01v8[vds]) - max(abs(@m.xdut.xsource.xu0_1_1.msky130_fd_pr__pfet_01v8[vdsat]), floor)
  echo "shift $shift"
  print v(out) vsd m_tail m_quad_a m_quad_b m_load m_stage m_source
  let least = min(min(min(m_tail, m_quad_a), min(m_quad_b, m_load)), min(m_stage, m_source))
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
let first_stage_ua = 4e6 * (abs(@m.xdut.xquad.xu0_1_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xquad.xu0_2_1.msky130_fd_pr__pfet_01v8_lvt[id]))
let second_stage_ua = 1e6 * abs(@m.xdut.xstage.xu_1.msky130_fd_pr__nfet_01v8[id])
let idd_ua = -i(vdd) * 1e6
print first_stage_ua
print second_stage_ua
print idd_ua
.endc

.end
