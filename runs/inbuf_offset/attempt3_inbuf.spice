* inbuf, variant of attempt3 (runs/inbuf_offset): a trim acquired at power-up added, the rest of the block as at commit 4734531
.include ../../build/spice/quad_p_fast.spice
.include ../../build/spice/mirror_plvt_top.spice
.include ../../build/spice/device_p_bias.spice
.include ../../build/spice/device_p_tail.spice
.include ../../build/spice/device_n_sink.spice
.include ../../build/spice/device_n_vc.spice
.include ../../build/spice/device_n_cascode.spice
.include ../../build/spice/device_n_cg.spice
.include ../../build/spice/device_p_narrow.spice
.include ../../build/spice/string_p_ib.spice
.include ../../build/spice/string_n_ib.spice
.include ../../build/spice/res_xhigh.spice
.include ../../build/spice/mim_4x4.spice

.param trim_end=1n hold_l=1e17
.subckt inbuf IN SENSE VWE OUT TWIN IBIAS VDD VSS

* bias: IBIAS into one pfet_01v8 diode of W/L = 5/2, copied at 20 nA into the sink
* string NB and the cascode bias VC
Xdiode IBIAS IBIAS VDD VDD device_p_bias
Xcopy1 NB IBIAS VDD VDD device_p_bias
Xcopy2 VC IBIAS VDD VDD device_p_bias
Xnb1 NB1 NB VSS VSS device_n_sink
Xnb2 NB2 NB NB1 VSS device_n_sink
Xnb3 NB3 NB NB2 VSS device_n_sink
Xnb4 NB4 NB NB3 VSS device_n_sink
Xnb5 NB5 NB NB4 VSS device_n_sink
Xnb6 NB NB NB5 VSS device_n_sink
Xvc1 VC VC VC1 VSS device_n_vc
Xvc2 VC1 VC1 VSS VSS device_n_vc

* folded cascode: pfet_01v8 pair of four 8/1 um units a side at about 400 nA, its drains
* folded into nMOS sinks of six units (about 720 nA), cascodes at about 320 nA and a
* pfet_01v8_lvt mirror on top; SENSE is the inverting input and is tied to IN outside the
* block. The amplifier's output GATE carries no capacitor of its own: the layout's wiring
* and the top mirror's tracks put about 4 fF on it, and the sixth sink a side (the cascode
* current up from 200 nA) keeps the input loop's margin with that load
Xtail1 TAIL IBIAS VDD VDD device_p_tail
Xtail2 TAIL IBIAS VDD VDD device_p_tail
Xtail3 TAIL IBIAS VDD VDD device_p_tail
Xtail4 TAIL IBIAS VDD VDD device_p_tail
Xtail5 TAIL IBIAS VDD VDD device_p_tail
Xtail6 TAIL IBIAS VDD VDD device_p_tail
Xtail7 TAIL IBIAS VDD VDD device_p_tail
Xtail8 TAIL IBIAS VDD VDD device_p_tail
Xtail9 TAIL IBIAS VDD VDD device_p_tail
Xtail10 TAIL IBIAS VDD VDD device_p_tail
Xpair FL FR VWE SENSE TAIL VDD quad_p_fast
Xsinkl1 FL NB VSS VSS device_n_sink
Xsinkl2 FL NB VSS VSS device_n_sink
Xsinkl3 FL NB VSS VSS device_n_sink
Xsinkl4 FL NB VSS VSS device_n_sink
Xsinkl5 FL NB VSS VSS device_n_sink
Xsinkl6 FL NB VSS VSS device_n_sink
Xsinkr1 FR NB VSS VSS device_n_sink
Xsinkr2 FR NB VSS VSS device_n_sink
Xsinkr3 FR NB VSS VSS device_n_sink
Xsinkr4 FR NB VSS VSS device_n_sink
Xsinkr5 FR NB VSS VSS device_n_sink
Xsinkr6 FR NB VSS VSS device_n_sink
Xcascl X VC FL VSS device_n_cascode
Xcascr GATE VC FR VSS device_n_cascode
Xtop X GATE VDD mirror_plvt_top

* common-gate device: IB - IIN flows from OUT into IN
Xcg OUT GATE IN VSS device_n_cg

* IB sink at IN and its twin into TWIN: P0 takes 20 nA from a copy of the NB string, P1 is
* the twin, P2 feeds the diode N0 and N1 is the sink; only P1 against P2 and N1 against N0
* must match. P0 is two narrow devices of seven 0.84/20 um gates in series; P1 and P2 are
* the two groups of a gated string mirror whose gate is P0's, drawn as two rows in
* parallel (each group 2 x 10/280 um); N0 and N1 are a string mirror, two rows in
* parallel (each group 2 x 5/400 um)
Xps1 PS1 NB VSS VSS device_n_sink
Xps2 PS2 NB PS1 VSS device_n_sink
Xps3 PS3 NB PS2 VSS device_n_sink
Xps4 PS4 NB PS3 VSS device_n_sink
Xps5 PS5 NB PS4 VSS device_n_sink
Xps6 P0 NB PS5 VSS device_n_sink
Xp0a P0M P0 VDD VDD device_p_narrow
Xp0b P0 P0 P0M VDD device_p_narrow
Xpa TWIN N0 P0 VDD string_p_ib
Xpb TWIN N0 P0 VDD string_p_ib
Xna N0 IN VSS string_n_ib
Xnb N0 IN VSS string_n_ib
* power-up trim (study): precise amplifier Ap senses IN against VWE through 1 Mohm each,
* its output charges the hold node VH while TRIM is high; the aux pair steers a correction
* current between the fold nodes
Xpt PT IBIAS VDD VDD device_p_bias
XRin1 IN PIN1 VSS res_xhigh
XRin2 PIN1 PIN2 VSS res_xhigh
XRin3 PIN2 PIN3 VSS res_xhigh
XRin4 PIN3 PIN VSS res_xhigh
XRwe1 VWE PWE1 VSS res_xhigh
XRwe2 PWE1 PWE2 VSS res_xhigh
XRwe3 PWE2 PWE3 VSS res_xhigh
XRwe4 PWE3 PWE VSS res_xhigh
XPa0 APD PIN PT VDD sky130_fd_pr__pfet_01v8 W=20 L=20
XPb0 APO PWE PT VDD sky130_fd_pr__pfet_01v8 W=20 L=20
XPa1 APD PIN PT VDD sky130_fd_pr__pfet_01v8 W=20 L=20
XPb1 APO PWE PT VDD sky130_fd_pr__pfet_01v8 W=20 L=20
XPa2 APD PIN PT VDD sky130_fd_pr__pfet_01v8 W=20 L=20
XPb2 APO PWE PT VDD sky130_fd_pr__pfet_01v8 W=20 L=20
XPa3 APD PIN PT VDD sky130_fd_pr__pfet_01v8 W=20 L=20
XPb3 APO PWE PT VDD sky130_fd_pr__pfet_01v8 W=20 L=20
Xapl APD APO VSS string_n_ib
* TRIM is a source inside the block in this study: high (acquiring) in every DC solution,
* and low (holding) from trim_end on in a transient
Vtrim TRIM VSS PWL(0 1.8 {trim_end} 1.8 {trim_end + 1n} 0)
Xsh APO TRIM HS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
* a study element: hold_l of 1e17 H holds VH at its acquired value in every small-signal
* and transient analysis of the channel's benches (the trim is made at power-up, long before);
* runs/inbuf_offset/trim.sh sets 1 nH to let the switch act
Lhold HS VH {hold_l}
Xch VH VSS mim_4x4
Xat0 TA IBIAS VDD VDD device_p_tail
Xat1 TA IBIAS VDD VDD device_p_tail
XRa0 SA1 TA VSS res_xhigh
XRb0 SA2 TA VSS res_xhigh
Xaa FR VH SA1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1
Xab FL APD SA2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1
.ends inbuf
