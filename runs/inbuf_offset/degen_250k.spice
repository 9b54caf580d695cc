* a study of source degeneration with ideal resistors: the mirror as built (two 0.84/1.2 lvt
* units a side) with 250k from each side's sources to VDD
XPL1 X X SL VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1.2
XPL2 X X SL VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1.2
XPR1 GATE X SR VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1.2
XPR2 GATE X SR VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1.2
RL VDD SL 250k
RR VDD SR 250k
