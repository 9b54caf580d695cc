* quad bench: input offset of each quad as a differential pair, drains held at equal voltage

.param itail=800n
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

Vdd vdd 0 {vdd}
Vdiff vd 0 0

* quad_p at a common mode of 0.5 V, which a pfet_01v8 pair still takes
Vcm_p cm_p 0 0.5
Ega_p ga_p cm_p vd 0 0.5
Egb_p gb_p cm_p vd 0 -0.5
Itail_p vdd s_p dc {itail}
Xp da_p db_p ga_p gb_p s_p vdd quad_p
Vda_p da_p hold 0
Vdb_p db_p hold 0

* quad_plvt at VAGND
Vcm_plvt cm_plvt 0 0.8
Ega_plvt ga_plvt cm_plvt vd 0 0.5
Egb_plvt gb_plvt cm_plvt vd 0 -0.5
Itail_plvt vdd s_plvt dc {itail}
Xplvt da_plvt db_plvt ga_plvt gb_plvt s_plvt vdd quad_plvt
Vda_plvt da_plvt hold 0
Vdb_plvt db_plvt hold 0

* both drains near the gate voltage of an nMOS mirror load
Vhold hold 0 0.3

.control
set num_threads=1
dc Vdiff -20m 20m 0.1m
let idiff_p = i(vda_p) - i(vdb_p)
let idiff_plvt = i(vda_plvt) - i(vdb_plvt)
meas dc p_offset when idiff_p=0
meas dc plvt_offset when idiff_plvt=0
let p_offset_mv = p_offset * 1000
let plvt_offset_mv = plvt_offset * 1000
let offset_mv = plvt_offset_mv
let vos_mv = max(abs(p_offset_mv), abs(plvt_offset_mv))
print p_offset_mv
print plvt_offset_mv
print offset_mv
print vos_mv
op
let p_vsg = v(s_p) - v(cm_p)
let plvt_vsg = v(s_plvt) - v(cm_plvt)
print p_vsg
print plvt_vsg
.endc

.end
