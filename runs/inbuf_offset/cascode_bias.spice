* wide-swing cascode: the mirror (0.84/1.2 a side) gated from X, lvt cascodes (1.68/1.2) gated
* from VB, a long lvt diode that one fold sink copy pulls down
XPL XM X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1.2
XPR GM X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1.2
XCL X VB XM VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1.2
XCR GATE VB GM VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1.2
XB VB VB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
Xsb VB NB VSS VSS device_n_sink
