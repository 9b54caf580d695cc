* deliberately unsolvable stand-ins for the cells of the loop bench (a test case, not a
* design): the amplifier's output follows a node into which a current flows that only a
* capacitor takes, so the circuit has no operating point
.subckt opamp INN INP OUT IBIAS VDD VSS
Rbias IBIAS VDD 1meg
Icharge VDD X 1u
Cx X VSS 1p
Eout OUT VSS X VSS 1
.ends opamp
.subckt inbuf IN SENSE VWE OUT TWIN IBIAS VDD VSS
Rsense SENSE VWE 1meg
Rout OUT VSS 1meg
Rtwin TWIN VSS 1meg
Rbias IBIAS VDD 1meg
.ends inbuf
.subckt mim_4x4 A B
C1 A B 5p
.ends mim_4x4
