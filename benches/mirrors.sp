* mirror bench: ratio error of each reference mirror with its output drain held at the diode voltage

.param iu=20n
.options reltol=1e-6 abstol=1e-16 vntol=1e-9

Vdd vdd 0 {vdd}

* mirror_n1to1, input of 2 units at iu each
Iin_n1to1 vdd sin_n1to1 dc {2*iu}
Vin_n1to1 sin_n1to1 in_n1to1 0
Xn1to1 in_n1to1 out_n1to1 0 mirror_n1to1
Ehold_n1to1 hold_n1to1 0 in_n1to1 0 1
Vout_n1to1 hold_n1to1 out_n1to1 0

* mirror_n1to4, input of 1 unit at iu each
Iin_n1to4 vdd sin_n1to4 dc {1*iu}
Vin_n1to4 sin_n1to4 in_n1to4 0
Xn1to4 in_n1to4 out_n1to4 0 mirror_n1to4
Ehold_n1to4 hold_n1to4 0 in_n1to4 0 1
Vout_n1to4 hold_n1to4 out_n1to4 0

* mirror_n3to5, input of 6 units at iu each
Iin_n3to5 vdd sin_n3to5 dc {6*iu}
Vin_n3to5 sin_n3to5 in_n3to5 0
Xn3to5 in_n3to5 out_n3to5 0 mirror_n3to5
Ehold_n3to5 hold_n3to5 0 in_n3to5 0 1
Vout_n3to5 hold_n3to5 out_n3to5 0

* mirror_p1to1, input of 2 units at iu each
Iin_p1to1 sin_p1to1 0 dc {2*iu}
Vin_p1to1 in_p1to1 sin_p1to1 0
Xp1to1 in_p1to1 out_p1to1 vdd mirror_p1to1
Ehold_p1to1 hold_p1to1 0 in_p1to1 0 1
Vout_p1to1 out_p1to1 hold_p1to1 0

* mirror_p1to4, input of 1 unit at iu each
Iin_p1to4 sin_p1to4 0 dc {1*iu}
Vin_p1to4 in_p1to4 sin_p1to4 0
Xp1to4 in_p1to4 out_p1to4 vdd mirror_p1to4
Ehold_p1to4 hold_p1to4 0 in_p1to4 0 1
Vout_p1to4 out_p1to4 hold_p1to4 0

* mirror_p3to5, input of 6 units at iu each
Iin_p3to5 sin_p3to5 0 dc {6*iu}
Vin_p3to5 in_p3to5 sin_p3to5 0
Xp3to5 in_p3to5 out_p3to5 vdd mirror_p3to5
Ehold_p3to5 hold_p3to5 0 in_p3to5 0 1
Vout_p3to5 out_p3to5 hold_p3to5 0

.control
set num_threads=1
op
let n1to1_ratio = i(vout_n1to1) / i(vin_n1to1)
let n1to1_dev_pct = (n1to1_ratio / (1) - 1) * 100
let n1to1_err_pct = abs(n1to1_dev_pct)
let n1to4_ratio = i(vout_n1to4) / i(vin_n1to4)
let n1to4_dev_pct = (n1to4_ratio / (4) - 1) * 100
let n1to4_err_pct = abs(n1to4_dev_pct)
let n3to5_ratio = i(vout_n3to5) / i(vin_n3to5)
let n3to5_dev_pct = (n3to5_ratio / (5/3) - 1) * 100
let n3to5_err_pct = abs(n3to5_dev_pct)
let p1to1_ratio = i(vout_p1to1) / i(vin_p1to1)
let p1to1_dev_pct = (p1to1_ratio / (1) - 1) * 100
let p1to1_err_pct = abs(p1to1_dev_pct)
let p1to4_ratio = i(vout_p1to4) / i(vin_p1to4)
let p1to4_dev_pct = (p1to4_ratio / (4) - 1) * 100
let p1to4_err_pct = abs(p1to4_dev_pct)
let p3to5_ratio = i(vout_p3to5) / i(vin_p3to5)
let p3to5_dev_pct = (p3to5_ratio / (5/3) - 1) * 100
let p3to5_err_pct = abs(p3to5_dev_pct)
print n1to1_ratio
print n1to1_err_pct
print n1to4_ratio
print n1to4_err_pct
print n3to5_ratio
print n3to5_err_pct
print p1to1_ratio
print p1to1_err_pct
print p1to4_ratio
print p1to4_err_pct
print p3to5_ratio
print p3to5_err_pct
print n1to4_dev_pct
print p1to4_dev_pct
.endc

.end
