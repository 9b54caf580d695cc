* iref+ against a supply difference between the bias (vddb) and the channel (vdd)

Vddb vddb 0 1.8
Vdd0 vdd0 0 1.8
Vdd1 vdd1 0 1.801

* bias side: mirror_p1to1 diode fed at 2 units of 20 nA, on vddb
Iin pb 0 dc 40n
Xbias pb nc vddb mirror_p1to1
Vnc nc 0 0.9

* channel side: the same gate line, outputs on vdd0 and on vdd1 = vdd0 + 1 mV, drains at 0.9 V
Egate gc 0 pb 0 1
Xchan0 gc out0 vdd0 mirror_p1to1
Xchan1 gc out1 vdd1 mirror_p1to1
Vout0 out0 hold 0
Vout1 out1 hold 0
Vhold hold 0 0.9

.control
set num_threads=1
op
let iout0 = i(vout0)
let iout1 = i(vout1)
let shift_pct_per_mv = (iout1 / iout0 - 1) * 100
print iout0
print iout1
print shift_pct_per_mv
.endc
.end
