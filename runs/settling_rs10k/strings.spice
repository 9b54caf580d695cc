* strings of 20 um gates in series for IB and its twin, as the input buffer had them when the
* attempts of the report "Settling at Rs = 10 kohm" were run; the block now draws them as the
* string_p_ib, string_n_ib and device_p_narrow cells of the size table

* N0 and N1: W/L = 10/400 um
.subckt string_n10x20 D G S B
X1 g1 G S B sky130_fd_pr__nfet_01v8 W=10 L=20
X2 g2 G g1 B sky130_fd_pr__nfet_01v8 W=10 L=20
X3 g3 G g2 B sky130_fd_pr__nfet_01v8 W=10 L=20
X4 g4 G g3 B sky130_fd_pr__nfet_01v8 W=10 L=20
X5 g5 G g4 B sky130_fd_pr__nfet_01v8 W=10 L=20
X6 g6 G g5 B sky130_fd_pr__nfet_01v8 W=10 L=20
X7 g7 G g6 B sky130_fd_pr__nfet_01v8 W=10 L=20
X8 g8 G g7 B sky130_fd_pr__nfet_01v8 W=10 L=20
X9 g9 G g8 B sky130_fd_pr__nfet_01v8 W=10 L=20
X10 g10 G g9 B sky130_fd_pr__nfet_01v8 W=10 L=20
X11 g11 G g10 B sky130_fd_pr__nfet_01v8 W=10 L=20
X12 g12 G g11 B sky130_fd_pr__nfet_01v8 W=10 L=20
X13 g13 G g12 B sky130_fd_pr__nfet_01v8 W=10 L=20
X14 g14 G g13 B sky130_fd_pr__nfet_01v8 W=10 L=20
X15 g15 G g14 B sky130_fd_pr__nfet_01v8 W=10 L=20
X16 g16 G g15 B sky130_fd_pr__nfet_01v8 W=10 L=20
X17 g17 G g16 B sky130_fd_pr__nfet_01v8 W=10 L=20
X18 g18 G g17 B sky130_fd_pr__nfet_01v8 W=10 L=20
X19 g19 G g18 B sky130_fd_pr__nfet_01v8 W=10 L=20
X20 D G g19 B sky130_fd_pr__nfet_01v8 W=10 L=20
.ends string_n10x20

* P1 and P2: W/L = 20/280 um
.subckt string_p20x14 D G S B
X1 g1 G S B sky130_fd_pr__pfet_01v8 W=20 L=20
X2 g2 G g1 B sky130_fd_pr__pfet_01v8 W=20 L=20
X3 g3 G g2 B sky130_fd_pr__pfet_01v8 W=20 L=20
X4 g4 G g3 B sky130_fd_pr__pfet_01v8 W=20 L=20
X5 g5 G g4 B sky130_fd_pr__pfet_01v8 W=20 L=20
X6 g6 G g5 B sky130_fd_pr__pfet_01v8 W=20 L=20
X7 g7 G g6 B sky130_fd_pr__pfet_01v8 W=20 L=20
X8 g8 G g7 B sky130_fd_pr__pfet_01v8 W=20 L=20
X9 g9 G g8 B sky130_fd_pr__pfet_01v8 W=20 L=20
X10 g10 G g9 B sky130_fd_pr__pfet_01v8 W=20 L=20
X11 g11 G g10 B sky130_fd_pr__pfet_01v8 W=20 L=20
X12 g12 G g11 B sky130_fd_pr__pfet_01v8 W=20 L=20
X13 g13 G g12 B sky130_fd_pr__pfet_01v8 W=20 L=20
X14 D G g13 B sky130_fd_pr__pfet_01v8 W=20 L=20
.ends string_p20x14

* P0: sets IB near 300 nA from its 20 nA, the narrow width included
.subckt string_p0 D G S B
X1 g1 G S B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X2 g2 G g1 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X3 g3 G g2 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X4 g4 G g3 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X5 g5 G g4 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X6 g6 G g5 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X7 g7 G g6 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X8 g8 G g7 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X9 g9 G g8 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X10 g10 G g9 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X11 g11 G g10 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X12 g12 G g11 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X13 g13 G g12 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
X14 D G g13 B sky130_fd_pr__pfet_01v8 W=0.84 L=20
.ends string_p0
