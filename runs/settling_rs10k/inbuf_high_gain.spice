* inbuf_high_gain: the input buffer with top mirror units of twice the length, for about
* 1.5 times the gain; a trial for settling at Rs = 10 kohm, not a block of the channel
.include ../../build/spice/quad_p_fast.spice
.include ../../build/spice/device_p_bias.spice
.include ../../build/spice/device_p_tail.spice
.include ../../build/spice/device_n_sink.spice
.include ../../build/spice/device_n_vc.spice
.include ../../build/spice/device_n_cascode.spice
.include ../../build/spice/device_n_cg.spice
.include ../../build/spice/device_n_cap.spice
.include strings.spice

.subckt inbuf_high_gain IN SENSE VWE OUT TWIN IBIAS VDD VSS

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
* folded into nMOS sinks of 600 nA, cascodes at 200 nA and a pfet_01v8_lvt mirror on top;
* SENSE is the inverting input and is tied to IN outside the block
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
Xsinkr1 FR NB VSS VSS device_n_sink
Xsinkr2 FR NB VSS VSS device_n_sink
Xsinkr3 FR NB VSS VSS device_n_sink
Xsinkr4 FR NB VSS VSS device_n_sink
Xsinkr5 FR NB VSS VSS device_n_sink
Xcascl X VC FL VSS device_n_cascode
Xcascr GATE VC FR VSS device_n_cascode
Xtopl1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=2.4
Xtopl2 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=2.4
Xtopr1 GATE X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=2.4
Xtopr2 GATE X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=2.4

* the output pole: about 2 fF of gate on GATE puts it where the loop holds its margin both
* with Rs = 275 ohm at Cdl = 100 pF and with Rs = 10 kohm, whose loop crosses near 10 MHz
Xcap VSS GATE VSS VSS device_n_cap

* common-gate device: IB - IIN flows from OUT into IN
Xcg OUT GATE IN VSS device_n_cg

* IB sink at IN and its twin into TWIN: P0 takes 20 nA from a copy of the NB string, P1 is
* the twin, P2 feeds the diode N0 and N1 is the sink; only P1 against P2 and N1 against N0
* must match
Xps1 PS1 NB VSS VSS device_n_sink
Xps2 PS2 NB PS1 VSS device_n_sink
Xps3 PS3 NB PS2 VSS device_n_sink
Xps4 PS4 NB PS3 VSS device_n_sink
Xps5 PS5 NB PS4 VSS device_n_sink
Xps6 P0 NB PS5 VSS device_n_sink
Xp0 P0 P0 VDD VDD string_p0
Xp1 TWIN P0 VDD VDD string_p20x14
Xp2 N0 P0 VDD VDD string_p20x14
Xn0 N0 N0 VSS VSS string_n10x20
Xn1 IN N0 VSS VSS string_n10x20
.ends inbuf_high_gain
