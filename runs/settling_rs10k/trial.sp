* settling trial: an input buffer variant, its settling at a chosen Rs and its input loop margin

.param vagnd=0.8 vwe=0.5 ibias=20n rs=10k cdl=10n rct=1meg back=400u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vwe we 0 {vwe}
Ibias bias 0 {ibias}
Vbias ibias bias 0
Xdut in sense we out twin ibias vdd vss BUFFER
Vn n 0 {vagnd}
Vout out n 0
Vtwin twin n 0

* input loop broken between IN and SENSE, as in the loop bench
Vsense in sense dc 0 ac 0
Isense 0 sense dc 0 ac 0

Rs in electrode {rs}
Cdl electrode we {cdl}
Rct electrode we {rct}
Istep 0 in pwl(0 -50n 100n 50n {back} 50n {back + 100n} -50n)
Isettled 0 in dc 0

.control
set num_threads=1
set wr_singlescale

* input margin at the step's first current, -50 nA, where the common-gate gm is largest
alter vsense acmag = 1
ac dec 20 0.01 1g
set voltage = $curplot
alter vsense acmag = 0
alter isense acmag = 1
ac dec 20 0.01 1g
let tv = -{$voltage}.v(in) / {$voltage}.v(sense)
let ti = -i(vsense) / (1 + i(vsense))
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_in t
alter isense acmag = 0

* settling, as in the settling bench
op
let delivered = i(vtwin) + i(vout)
set minus = $&delivered
alter isettled dc = 100n
op
let delivered = i(vtwin) + i(vout)
set plus = $&delivered
alter isettled dc = 0
tran 0.2u 650u 0 0.5u
let lsb = i(vbias) * 0.5u
let settle_up = (i(vtwin) + i(vout) - $plus) / lsb
let settle_down = (i(vtwin) + i(vout) - $minus) / lsb
wrdata settle_up settle_up
wrdata settle_down settle_down
.endc

.end
