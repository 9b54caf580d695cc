* self-biased wide-swing cascode: 470 kohm between the mirror's gates A and the cascodes'
* gates X, where the left fold cascode delivers the diode branch's current
XPL XM A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1.2
XPR GM A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1.2
XCL A X XM VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
XCR GATE X GM VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5
Rself A X 470k
