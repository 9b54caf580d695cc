* loop bench: loop gain of the integrator by Tian's method, DC servo, states 0 to 3

.param vagnd=0.8 ibias=20n state=0 cdl=100p rct=1meg rs=275
.param level={state == 1 ? -0.4 : state == 3 ? 0.4 : 0}
.param reset={state == 0 ? vdd : 0}
.param steer={state == 0 ? 0 : 1}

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

* stand-in for the input buffer: its output current into n during t1, with the capacitance
* of the common-gate drain, the IB twin and their steering switches (estimate)
Iin 0 n dc 0
Cbuffer n 0 200f
* stand-in for the comparator input on vint
Ccomparator vint 0 20f

* servo: at DC n = vint - level, so vint sits at VAGND + level
Vlevel vint servo {level}
Lservo servo n 1e17
Vsteer steer 0 {steer}
Vtarget target 0 {vagnd + level}

* electrode on its own: it reaches n only through the input buffer, which is not built yet
Vwe we 0 0.5
Rs we electrode {rs}
Cdl electrode 0 {cdl}
Rct electrode 0 {rct}

* at ff_hot in state 1 the default 100 direct iterations ran out and the gmin stepping that
* followed drove the body of the compensation resistor out of range (an ngspice error, though
* a true gmin step then converged); with 1000 the direct iteration converges at every corner
.option itl1=1000

.control
set num_threads=1
set wr_singlescale
op
let steered = v(steer)
set steered = $&steered
set k = 0
foreach current -50n 0 50n
  let value = $current * $steered
  alter @iin[dc] = $&value
  op
  let vint_error_mv = (v(vint) - v(target)) * 1000
  let iin_na = $current * $steered * 1e9
  print iin_na
  print vint_error_mv
  if abs(vint_error_mv) > 10
    echo "vint is off its level by more than 10 mV"
    quit 1
  end

  * voltage injection, then current injection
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
  let next = $k + 1
  set k = $&next
end
.endc

.end
