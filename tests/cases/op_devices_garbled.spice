* a kit device with three nodes, which benches/op.tcl must refuse
.subckt opamp INN INP OUT IBIAS VDD VSS
Xstage OUT DB VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends opamp
