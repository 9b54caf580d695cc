* size limits case: a card of nfet_01v8 whose lmax is a parameter
.param sw_polycd = 0 sw_activecd = 0 top_l = 2.02E-5
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Mnfet_01v8 d g s b nshort_model l = {l} w = {w} nf = {nf}
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = {top_l} wmin = 4.2E-7
+ wmax = 1.01E-3 version = 4.5 binunit = 2
+ lint = {1E-8-sw_polycd} wint = {2E-8+sw_activecd}
+ pclm = 1.3 drout = 0.56 u0 = 0.03
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Mpfet_01v8 d g s b pshort_model l = {l} w = {w} nf = {nf}
.model pshort_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1.01E-3 version = 4.5 binunit = 2
+ lint = {1E-8-sw_polycd} wint = {2E-8+sw_activecd}
+ pclm = 1.3 drout = 0.56 u0 = 0.03
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1 nf = 1
Mpfet_01v8_lvt d g s b plowvt_model l = {l} w = {w} nf = {nf}
.model plowvt_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1.01E-3 version = 4.5 binunit = 2
+ lint = {1E-8-sw_polycd} wint = {2E-8+sw_activecd}
+ pclm = 1.3 drout = 0.56 u0 = 0.03
.ends sky130_fd_pr__pfet_01v8_lvt
