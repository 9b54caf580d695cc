* a hand netlist for benches/op.tcl: which devices must saturate
.subckt pair_stack D G S B
Xlow mid G S B sky130_fd_pr__nfet_01v8 W=1 L=1
Xhigh D G mid B sky130_fd_pr__nfet_01v8 W=1 L=1
.ends pair_stack

.subckt opamp INN INP OUT IBIAS VDD VSS
* diode on IBIAS and its output onto TAIL
Xdiode IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
Xtail TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
* a dummy with every terminal on the supply
Xdummy VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
* input pair, the second written with source and drain the other way round
Xa DA INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2
Xb TAIL INP DB VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2
* load: a two-gate stack a side, the drain-side gate only must saturate
Xload_a DA DA VSS VSS pair_stack
Xload_b DB DA VSS VSS pair_stack
* second stage
Xstage OUT DB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends opamp
