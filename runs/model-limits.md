# MOS model limits

The size reader takes the largest W and L of nfet_01v8, pfet_01v8 and pfet_01v8_lvt from the model cards of the kit's combined ngspice library, at the process corners tt, ss, ff, sf and fs (README, section "Model limits"). The runs below were made at commit aeada44 with ngspice 45 and the `PDK_ROOT` of the Makefile.

## Binning rule

`sh runs/model_limits.sh` first runs single devices on the edges of their bins and names the card that each instance took. A size 0.9 nm past lmax is still held by the bin and 1.1 nm past it is not. At W = 1 um, held by both pshort_model.25 (W 1 to 3 um) and pshort_model.33 (W 0.55 to 1 um), ngspice takes .33, and at W = 7 um it takes pshort_model.9 (W 5 to 7 um) over pshort_model.1 (W 7 to 1010 um). The card read later wins on a shared edge.

| device | W (um) | L (um) | corner | ngspice |
|---|---|---|---|---|
| nfet_01v8 | 4.0 | 20.2009 | tt | simulates with nshort_model.17 |
| nfet_01v8 | 4.0 | 20.2011 | tt | stops: could not find a valid modelname |
| pfet_01v8 | 1.0 | 10.0 | ss | simulates with pshort_model.33 |
| pfet_01v8 | 1.005 | 10.0 | ss | stops with pshort_model.25: Fatal: Pclm = -0.00754574 is not positive. |
| pfet_01v8 | 7.0 | 10.0 | ff | stops with pshort_model.9: Fatal: Pclm = -0.00207926 is not positive. |
| pfet_01v8 | 7.005 | 10.0 | ff | simulates with pshort_model.1 |

## Lengths covered by W

`tclsh scripts/model_limits.tcl` printed the following, with W stepped by 5 nm up to 10 um and by 1 um from there to 1010 um. Each end of a span of L names the check and the corner that refuse the length 5 nm past it, and "no bin" is lmax.

```
nfet_01v8 0.42 0.42 0.15 to 18.8 (pclm at ss)
nfet_01v8 0.425 0.425 0.15 to 19.49 (pclm at ss)
nfet_01v8 0.43 1010 0.15 to 20.2 (no bin at tt)
nfet_01v8 widest W 1010
pfet_01v8 0.42 0.425 0.15 to 19.965 (pclm at ss)
pfet_01v8 0.43 0.435 0.15 to 19.97 (pclm at ss)
pfet_01v8 0.44 0.44 0.15 to 19.975 (pclm at ss)
pfet_01v8 0.445 0.45 0.15 to 19.98 (pclm at ss)
pfet_01v8 0.455 0.455 0.15 to 19.985 (pclm at ss)
pfet_01v8 0.46 0.46 0.15 to 19.99 (pclm at ss)
pfet_01v8 0.465 0.465 0.15 to 19.995 (pclm at ss)
pfet_01v8 0.47 0.47 0.15 to 20 (pclm at ss)
pfet_01v8 0.475 0.475 0.15 to 20.005 (pclm at ss)
pfet_01v8 0.48 0.48 0.15 to 20.01 (pclm at ss)
pfet_01v8 0.485 0.485 0.15 to 20.015 (pclm at ss)
pfet_01v8 0.49 0.49 0.15 to 20.02 (pclm at ss)
pfet_01v8 0.495 0.495 0.15 to 20.025 (pclm at ss)
pfet_01v8 0.5 0.5 0.15 to 20.035 (pclm at ss)
pfet_01v8 0.505 0.505 0.15 to 20.045 (pclm at ss)
pfet_01v8 0.51 0.51 0.15 to 7.71 (pclm at ff), 17.385 (pclm at ff) to 20.055 (pclm at ss)
pfet_01v8 0.515 0.515 0.15 to 7.425 (pclm at ff), 18.56 (pclm at ff) to 20.065 (pclm at ss)
pfet_01v8 0.52 0.52 0.15 to 7.18 (pclm at ff), 18.99 (pclm at ff) to 20.075 (pclm at ss)
pfet_01v8 0.525 0.525 0.15 to 6.96 (pclm at ff), 19.21 (pclm at ff) to 20.09 (pclm at ss)
pfet_01v8 0.53 0.53 0.15 to 6.77 (pclm at ff), 19.345 (pclm at ff) to 20.105 (pclm at ss)
pfet_01v8 0.535 0.535 0.15 to 6.6 (pclm at ff), 19.44 (pclm at ff) to 20.125 (pclm at ss)
pfet_01v8 0.54 0.54 0.15 to 6.45 (pclm at ff), 19.505 (pclm at ff) to 20.15 (pclm at ss)
pfet_01v8 0.545 0.545 0.15 to 6.31 (pclm at ff), 19.555 (pclm at ff) to 20.175 (pclm at ss)
pfet_01v8 0.55 0.55 0.15 to 6.19 (pclm at ff), 19.595 (pclm at ff) to 20.2 (no bin at tt)
pfet_01v8 0.555 1 0.15 to 20.2 (no bin at tt)
pfet_01v8 1.005 1.005 0.15 to 5.94 (pclm at ss)
pfet_01v8 1.01 1.01 0.15 to 6.305 (pclm at ss)
pfet_01v8 1.015 1.015 0.15 to 6.65 (pclm at ss)
pfet_01v8 1.02 1.02 0.15 to 6.975 (pclm at ss)
pfet_01v8 1.025 1.025 0.15 to 7.29 (pclm at ss)
pfet_01v8 1.03 1.03 0.15 to 7.585 (pclm at ss)
pfet_01v8 1.035 1.035 0.15 to 7.865 (pclm at ss)
pfet_01v8 1.04 6.97 0.15 to 20.2 (no bin at tt)
pfet_01v8 6.975 6.98 0.15 to 8 (pclm at ff)
pfet_01v8 6.985 6.985 0.15 to 7.99 (pclm at ff)
pfet_01v8 6.99 6.99 0.15 to 7.985 (pclm at ff)
pfet_01v8 6.995 6.995 0.15 to 7.98 (pclm at ff)
pfet_01v8 7 7 0.15 to 7.97 (pclm at ff)
pfet_01v8 7.005 1010 0.15 to 20.2 (no bin at tt)
pfet_01v8 widest W 1010
pfet_01v8_lvt 0.42 0.54 0.35 to 20.2 (no bin at tt)
pfet_01v8_lvt 0.545 0.545 0.35 to 0.89 (pclm at ff)
pfet_01v8_lvt 0.55 0.55 0.35 to 0.81 (pclm at ff)
pfet_01v8_lvt 0.555 1010 0.35 to 20.2 (no bin at tt)
pfet_01v8_lvt widest W 1010
```

## ngspice at the limits

The rest of `sh runs/model_limits.sh` runs one device at eight of the limits above at every corner, and 5 nm outside each at the corner that sets it. Every length at a limit simulated, and every length outside one stopped on the card and the check that the reader names.

| device | W (um) | L at the limit (um) | ngspice at tt, ss, ff, sf and fs | L 5 nm outside it, corner | ngspice there |
|---|---|---|---|---|---|
| nfet_01v8 | 4.0 | 20.2 | simulates with nshort_model.17 | 20.205 at tt | stops: could not find a valid modelname |
| nfet_01v8 | 0.42 | 18.8 | simulates with nshort_model.41 | 18.805 at ss | stops with nshort_model.41: Fatal: Pclm = -1.72786e-05 is not positive. |
| pfet_01v8 | 0.42 | 19.965 | simulates with pshort_model.41 | 19.97 at ss | stops with pshort_model.41: Fatal: Pclm = -9.24819e-05 is not positive. |
| pfet_01v8 | 0.55 | 6.19 | simulates with pshort_model.42 | 6.195 at ff | stops with pshort_model.42: Fatal: Pclm = -0.000510648 is not positive. |
| pfet_01v8 | 0.55 | 19.595 | simulates with pshort_model.41 | 19.59 at ff | stops with pshort_model.41: Fatal: Pclm = -1.3301e-06 is not positive. |
| pfet_01v8 | 1.005 | 5.94 | simulates with pshort_model.26 | 5.945 at ss | stops with pshort_model.26: Fatal: Pclm = -1.84117e-05 is not positive. |
| pfet_01v8 | 7.0 | 7.97 | simulates with pshort_model.10 | 7.975 at ff | stops with pshort_model.10: Fatal: Pclm = -0.00010338 is not positive. |
| pfet_01v8_lvt | 0.545 | 0.89 | simulates with plowvt_model.41 | 0.895 at ff | stops with plowvt_model.41: Fatal: Pclm = -1.37081e-05 is not positive. |

The tests "sizes: ngspice simulates nfet_01v8 at the reader's limit and finds no bin 5 nm past it" and "sizes: ngspice stops pfet_01v8 at W 0.42 um at ss 5 nm past the reader's limit, on pclm" run the first two of these pairs again with the limits that the reader computes. `make test` passed 208 tests and failed none at this commit, in 86 s.
