* stand-ins for the cells of the loop bench (a test case, not a design): the circuit has an
* operating point, but the amplifier's output is held at 0.3 V, so VINT cannot reach its level;
* the source drives OUT through 1 ohm, because KLU places no nodeset on a node that only
* sources touch
.subckt opamp INN INP OUT IBIAS VDD VSS
Rbias IBIAS VDD 1meg
Vout X VSS 0.3
Rout OUT X 1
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
