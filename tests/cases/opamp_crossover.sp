* opamp_crossover: the integrator loop at state 2, and the parts of the hand value of its crossover
* (the test adds the kit, the primitives' netlists and the opamp subcircuit; it writes
* the loop gain to loop_t and prints gm1, Cc, Cf and the total capacitance at N)

.param vagnd=0.8 ibias=20n

Vdd vdd 0 1.8
Vss vss 0 0
Vagnd agnd 0 {vagnd}
Ibias ibias 0 {ibias}

* the loop of benches/loop.sp at state 2 (integrating, VINT at VAGND) with no input current,
* the input buffer's outputs on N: broken at the amplifier output by Tian's probe
Xdut n agnd out ibias vdd vss opamp
Vi out vint dc 0 ac 0
Ii 0 vint dc 0 ac 0
Xcf n vint mim_4x4
Xreset vint vss n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
Ibias_buffer bias_buffer 0 {ibias}
Xbuf in in we bout btwin bias_buffer vdd vss inbuf
Rout_n bout n 1
Rtwin_n btwin n 1
Cswitches n 0 50f
Vwe we 0 0.5
Rs in electrode 275
Cdl electrode we 100p
Rct electrode we 1meg
Ccomparator vint 0 20f
Lservo vint n 1e17

* a copy whose output is held at VAGND at AC: a current into N2 sees Cf and all else on N
* with a bias source of its own, since two diodes on one node would share its current
Ibias2 ibias2 0 {ibias}
Xdut2 n2 agnd out2 ibias2 vdd vss opamp
Lservo2 out2 n2 1e12
Xcf2 n2 held mim_4x4
Vheld held 0 {vagnd}
Xreset2 held vss n2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
Ibias_buffer2 bias_buffer2 0 {ibias}
Xbuf2 in2 in2 we bout2 btwin2 bias_buffer2 vdd vss inbuf
Rout_n2 bout2 n2 1
Rtwin_n2 btwin2 n2 1
Cswitches2 n2 0 50f
Rs2 in2 electrode2 275
Cdl2 electrode2 we 100p
Rct2 electrode2 we 1meg
Itest 0 n2 dc 0 ac 0

* the compensation and feedback arrays on their own
Vcc cca 0 dc 0 ac 0
Xcc cca 0 mim_2x2
Vcf cfa 0 dc 0 ac 0
Xcfalone cfa 0 mim_4x4

.control
set num_threads=1
op
let gm1 = @m.xdut.xquad.xu0_2_1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xquad.xu0_3_1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xquad.xu1_1_1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xquad.xu1_4_1.msky130_fd_pr__pfet_01v8_lvt[gm]
print gm1

* the capacitances at 1 kHz, far below every pole
alter itest acmag = 1
alter vcc acmag = 1
alter vcf acmag = 1
ac lin 1 1k 1k
let w = 2 * pi * 1k
let cc = abs(imag(i(vcc))) / w
let cf = abs(imag(i(vcf))) / w
let ctotal = 1 / (w * abs(imag(v(n2))))
print cc
print cf
print ctotal
alter itest acmag = 0
alter vcc acmag = 0
alter vcf acmag = 0

* Tian's probe, as in benches/loop.sp
alter vi acmag = 1
alter ii acmag = 0
ac dec 20 0.01 100meg
set voltage = $curplot
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 0.01 100meg
let tv = -{$voltage}.v(out) / {$voltage}.v(vint)
let ti = -i(vi) / (1 + i(vi))
let t = (tv * ti - 1) / (tv + ti + 2)
set wr_singlescale
wrdata loop_t t
.endc

.end
