* MiM array bench: plate-to-plate capacitance of mim_2x2 and mim_4x4 and the ratio of the pair

* TOP driven, BOT held at ground by a source that carries only the plate-to-plate current
Vtop_2x2 top_2x2 0 dc {vdd} ac 1
Vbot_2x2 bot_2x2 0 0
X2x2 top_2x2 bot_2x2 mim_2x2

Vtop_4x4 top_4x4 0 dc {vdd} ac 1
Vbot_4x4 bot_4x4 0 0
X4x4 top_4x4 bot_4x4 mim_4x4

.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2 * pi * real(frequency)
let c2x2_pf = imag(i(vbot_2x2)) / omega * 1e12
let c4x4_pf = imag(i(vbot_4x4)) / omega * 1e12
let ratio_err_pct = abs(c4x4_pf / (4 * c2x2_pf) - 1) * 100
print c2x2_pf
print c4x4_pf
print ratio_err_pct
.endc

.end
