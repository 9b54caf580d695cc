* opamp: two-stage integrator amplifier, pfet_01v8_lvt input quad, Miller compensation
.include ../../build/spice/mirror_p1to40.spice
.include ../../build/spice/mirror_p1to60.spice
.include ../../build/spice/quad_plvt.spice
.include ../../build/spice/mirror_n1to1.spice
.include ../../build/spice/device_n_short.spice
.include ../../build/spice/res_xhigh.spice
.include ../../build/spice/mim_2x2.spice

.subckt opamp INN INP OUT IBIAS VDD VSS

* bias: IBIAS splits between the diode units of both pMOS mirrors, 10 nA each
Xtail IBIAS TAIL VDD mirror_p1to40
Xsource IBIAS OUT VDD mirror_p1to60

* first stage
Xquad DA DB INN INP TAIL VDD quad_plvt
Xload DA DB VSS mirror_n1to1

* second stage
Xstage OUT DB VSS VSS device_n_short

* compensation
Xrc DB CZ VSS res_xhigh
Xcc CZ OUT mim_2x2
.ends opamp
