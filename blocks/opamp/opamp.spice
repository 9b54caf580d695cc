* opamp: two-stage integrator amplifier, pfet_01v8_lvt input quad, Miller compensation
.include ../../build/spice/device_p_diode.spice
.include ../../build/spice/device_p_wide.spice
.include ../../build/spice/quad_plvt_long.spice
.include ../../build/spice/mirror_n1to1_wide.spice
.include ../../build/spice/device_n_short.spice
.include ../../build/spice/res_xhigh.spice
.include ../../build/spice/mim_2x2.spice

.subckt opamp INN INP OUT IBIAS VDD VSS

* bias: IBIAS into one pfet_01v8 diode of W/L = 2/2, copied by pfet_01v8 devices of
* W/L = 10/2 at the same current density, 100 nA each: four into the tail, six into OUT;
* the ratios to IBIAS need not be exact, and a few wide devices keep the extracted
* amplifier small (the plan, section "Blocks")
Xdiode IBIAS IBIAS VDD VDD device_p_diode
Xtail1 TAIL IBIAS VDD VDD device_p_wide
Xtail2 TAIL IBIAS VDD VDD device_p_wide
Xtail3 TAIL IBIAS VDD VDD device_p_wide
Xtail4 TAIL IBIAS VDD VDD device_p_wide
Xsource1 OUT IBIAS VDD VDD device_p_wide
Xsource2 OUT IBIAS VDD VDD device_p_wide
Xsource3 OUT IBIAS VDD VDD device_p_wide
Xsource4 OUT IBIAS VDD VDD device_p_wide
Xsource5 OUT IBIAS VDD VDD device_p_wide
Xsource6 OUT IBIAS VDD VDD device_p_wide

* first stage: 400 nA in four pfet_01v8_lvt units of W/L = 10/4 a side, in weak inversion,
* sized for the offset (the input pair gives most of it); the load has two units of
* W/L = 2/20 a side at 200 nA
Xquad DA DB INN INP TAIL VDD quad_plvt_long
Xload DA DB VSS mirror_n1to1_wide

* second stage: W/L = 3/5 at 600 nA is the current density of the load, so DB sits at the
* stage's gate voltage with no systematic offset; it is kept short for its fT and gate load
Xstage OUT DB VSS VSS device_n_short

* compensation: Cc of about 1.24 pF in series with about 230 kohm, above 1 / gm of the
* second stage, which puts the zero in the left half-plane
Xrc DB CZ VSS res_xhigh
Xcc CZ OUT mim_2x2
.ends opamp
