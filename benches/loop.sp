* loop bench: loop gains of the integrator and of the input buffer by Tian's method, DC servo, states 0 to 3
* a template: benches/loop.tcl fills in the marked lines and runs it twice, first for the
* operating point at no electrode current alone, then, starting from that point, for the
* loops (see the script's head for why)

* defaults, before the header, whose parameters of the run must win
.param vagnd=0.8 vwe=0.5 ibias=20n state=0 cdl=100p rct=1meg rs=275
.include @HEADER@
.include @NETLIST@
.param level={state == 1 ? -0.4 : state == 3 ? 0.4 : 0}
.param reset={state == 0 ? vdd : 0}
.param to_n={state == 0 ? 1e15 : 1}
.param to_dump={state == 0 ? 1 : 1e15}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vagnd agnd 0 {vagnd}
Ibias ibias 0 {ibias}
Xdut n agnd out ibias vdd vss opamp

* loop broken at the amplifier output: series source, and current injected into vint
Vi out vint dc 0 ac 0
Ii 0 vint dc 0 ac 0

* feedback array and reset switch
Xcf n vint mim_4x4
Vreset rst 0 {reset}
Xreset vint rst n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15

* input buffer: its outputs go to n during t1 (states 1 to 3) and to the dump node at VAGND
* in reset; 50 fF on n stands in for the steering switches, which are not built yet
Ibias_buffer bias_buffer 0 {ibias}
Xbuf in sense we bout btwin bias_buffer vdd vss inbuf
Rout_n bout n {to_n}
Rtwin_n btwin n {to_n}
Rout_dump bout agnd {to_dump}
Rtwin_dump btwin agnd {to_dump}
Cswitches n 0 50f

* stand-in for the comparator input on vint
Ccomparator vint 0 20f

* servo: at DC n = vint - level, so vint sits at VAGND + level
Vlevel vint servo {level}
Lservo servo n 1e17
Vtarget target 0 {vagnd + level}

* electrode: Randles model from IN to the solution at VWE, the electrode current into IN
Vwe we 0 {vwe}
Rs in electrode {rs}
Cdl electrode we {cdl}
Rct electrode we {rct}
Iin 0 in dc 0

* input loop broken between IN and the buffer amplifier's input SENSE
Vsense in sense dc 0 ac 0
Isense 0 sense dc 0 ac 0

* the solver's options of the pass, and in the second pass the node voltages of the first
* as nodesets
@START@

.control
set num_threads=1
@PASS@
* first pass: the operating point at no electrode current, its node voltages written out
if $?first
  op
  wrnodev @NODES@
  quit 0
end

set wr_singlescale
set k = 0
foreach current -50n 0 50n
  alter iin dc = $current
  op
  * a point that is not the circuit's solution misses one of these by far (82 to 237 mV
  * on IN were seen); the servo holds vint at its level and the buffer IN at VWE
  let vint_off_mv = (v(vint) - v(target)) * 1000
  let in_off_mv = (v(in) - v(we)) * 1000
  print in_off_mv
  print vint_off_mv
  if abs(vint_off_mv) > 10
    echo "vint is off its level by more than 10 mV"
    quit 1
  end
  if abs(in_off_mv) > 20
    echo "IN is off VWE by more than 20 mV"
    quit 1
  end

  * integrator loop: voltage injection, then current injection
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
  wrdata loop_$k t
  alter ii acmag = 0

  * input loop, the same way; it crosses near 10 MHz with Rs = 10 kohm
  alter vsense acmag = 1
  alter isense acmag = 0
  ac dec 20 0.01 1g
  set voltage = $curplot
  alter vsense acmag = 0
  alter isense acmag = 1
  ac dec 20 0.01 1g
  let tv = -{$voltage}.v(in) / {$voltage}.v(sense)
  let ti = -i(vsense) / (1 + i(vsense))
  let t = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop_in_$k t
  alter isense acmag = 0
  let next = $k + 1
  set k = $&next
end
.endc

.end
