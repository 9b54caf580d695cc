* a study element, not a design: the diode side as built, its current copied exactly into GATE
XPL XD XD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1.2
Vml XD X 0
Fr VDD GATE Vml 1
