v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mirror_n1to4.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 0 0 0 {name=p1 lab=bias_in}
C {opin.sym} 100 0 0 0 {name=p2 lab=copy_out}
C {iopin.sym} 0 40 0 0 {name=p3 lab=ground}
