# MOS model limits

The size reader takes the largest W and L of nfet_01v8, pfet_01v8 and pfet_01v8_lvt from the model cards of the kit's combined ngspice library, at the process corners tt, ss, ff, sf and fs, and bins each size as ngspice 45 does under `ngbehavior=hsa`, the setting that sign-off and the kit's own start-up file give (README, section "Model limits"). The runs below were made at commit 1a5d7c6 with the `PDK_ROOT` of the Makefile. `sh runs/model_limits.sh` runs every deck in one of three folders under `build/runs/model_limits/`: `hsa` holds a `.spiceinit` with `set ngbehavior=hsa` alone, so that BSIM4's parameter checks still run, `kit` holds a copy of the kit's start-up file, which adds `set ng_nomodcheck`, and `plain` holds none.

## Binning rule

Under hsa the subcircuit expander keeps a card only if lmin <= L < lmax and wmin <= W < wmax, with W and L from the instance line multiplied by the scale of 1e-6 and compared in single precision. Of the cards kept, the model lookup takes the last of the file that holds the size within 1 nm. The card that starts on a shared edge therefore takes a size on it, and a size on the outermost lmax or wmax finds no card.

| device | W (um) | L (um) | corner | folder | ngspice |
|---|---|---|---|---|---|
| nfet_01v8 | 4.0 | 20.195 | tt | hsa | simulates with nshort_model.17 |
| nfet_01v8 | 4.0 | 20.2 | tt | hsa | stops: could not find a valid modelname |
| nfet_01v8 | 4.0 | 20.2 | tt | plain | simulates with nshort_model.17 |
| nfet_01v8 | 4.0 | 20.199997 | tt | hsa | simulates with nshort_model.17 |
| nfet_01v8 | 4.0 | 20.199998 | tt | hsa | stops: could not find a valid modelname |
| nfet_01v8 | 4.0 | 8.0 | tt | hsa | simulates with nshort_model.17 |
| nfet_01v8 | 4.0 | 8.0 | tt | plain | simulates with nshort_model.18 |
| nfet_01v8 | 4.0 | 7.995 | tt | hsa | simulates with nshort_model.18 |
| nfet_01v8 | 1009.995 | 3.0 | tt | hsa | simulates with nshort_model.3 |
| nfet_01v8 | 1010 | 3.0 | tt | hsa | stops: could not find a valid modelname |
| pfet_01v8 | 0.55 | 10.0 | ff | hsa | simulates with pshort_model.33 |
| pfet_01v8 | 0.55 | 10.0 | ff | plain | stops with pshort_model.41: Fatal: Pclm = -0.0969348 is not positive. |
| pfet_01v8 | 0.5499999 | 10.0 | tt | hsa | simulates with pshort_model.41 |
| pfet_01v8 | 0.54999999 | 10.0 | tt | hsa | simulates with pshort_model.33 |
| pfet_01v8 | 1.0 | 3.0 | tt | hsa | simulates with pshort_model.27 |
| pfet_01v8 | 1.0 | 3.0 | tt | plain | simulates with pshort_model.35 |
| pfet_01v8 | 7.0 | 10.0 | ff | hsa | simulates with pshort_model.1 |
| pfet_01v8 | 7.0 | 10.0 | ff | plain | stops with pshort_model.9: Fatal: Pclm = -0.00207926 is not positive. |
| pfet_01v8_lvt | 4.0 | 1.5 | tt | hsa | simulates with plowvt_model.18 |
| pfet_01v8_lvt | 4.0 | 1.495 | tt | hsa | simulates with plowvt_model.19 |
| pfet_01v8_lvt | 0.42 | 0.35 | tt | hsa | simulates with plowvt_model.42 |

The off-grid sizes show the single precision. In single precision 20.2 um times the scale lies one step above the card's lmax of 2.02E-5, 20.199998 um rounds onto it and 20.199997 um below it, so only the last is kept, with no tolerance. 0.54999999 um rounds onto the wmin of pshort_model.33 and 0.5499999 um below it. Without a start-up file ngspice holds a size within 1 nm of either limit and takes the card read later where two hold it, so that 8.0 um goes to nshort_model.18 and W = 0.55 and 7.0 um to the narrower bins, where pclm is negative at ff.

## Lengths covered by W

`tclsh scripts/model_limits.tcl` printed the following, with W stepped by 5 nm up to 10 um and by 1 um from there to 1009.995 um. Each end of a span of L names the check and the corner that refuse the length 5 nm past it, and "no bin" is lmax.

```
nfet_01v8 0.42 0.42 0.15 to 18.8 (pclm at ss)
nfet_01v8 0.425 0.425 0.15 to 19.49 (pclm at ss)
nfet_01v8 0.43 1009.995 0.15 to 20.195 (no bin at tt)
nfet_01v8 widest W 1009.995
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
pfet_01v8 0.55 0.995 0.15 to 20.195 (no bin at tt)
pfet_01v8 1 1 0.15 to 5.555 (pclm at ss)
pfet_01v8 1.005 1.005 0.15 to 5.94 (pclm at ss)
pfet_01v8 1.01 1.01 0.15 to 6.305 (pclm at ss)
pfet_01v8 1.015 1.015 0.15 to 6.65 (pclm at ss)
pfet_01v8 1.02 1.02 0.15 to 6.975 (pclm at ss)
pfet_01v8 1.025 1.025 0.15 to 7.29 (pclm at ss)
pfet_01v8 1.03 1.03 0.15 to 7.585 (pclm at ss)
pfet_01v8 1.035 1.035 0.15 to 7.865 (pclm at ss)
pfet_01v8 1.04 6.97 0.15 to 20.195 (no bin at tt)
pfet_01v8 6.975 6.98 0.15 to 7.995 (pclm at ff)
pfet_01v8 6.985 6.985 0.15 to 7.99 (pclm at ff)
pfet_01v8 6.99 6.99 0.15 to 7.985 (pclm at ff)
pfet_01v8 6.995 6.995 0.15 to 7.98 (pclm at ff)
pfet_01v8 7 1009.995 0.15 to 20.195 (no bin at tt)
pfet_01v8 widest W 1009.995
pfet_01v8_lvt 0.42 0.54 0.35 to 20.195 (no bin at tt)
pfet_01v8_lvt 0.545 0.545 0.35 to 0.89 (pclm at ff)
pfet_01v8_lvt 0.55 1009.995 0.35 to 20.195 (no bin at tt)
pfet_01v8_lvt widest W 1009.995
```

Against the figures made without hsa at commit aeada44, every span that ended on lmax now ends at 20.195 um and the widest W is 1009.995 um. W = 0.55 um of pfet_01v8 and of pfet_01v8_lvt now takes the bins that start there, which leave no gap. W = 1 um of pfet_01v8 takes pshort_model.25 to .32 (W 1 to 3 um) and is covered only up to 5.555 um. W = 7 um takes pshort_model.1 to .8 and is covered up to 20.195 um. At W = 6.975 to 6.995 um, L = 8 um now falls in pshort_model.9 (L 8 to 20.2 um), so the span ends at 7.995 um rather than 8 um.

## ngspice at the limits

The rest of `sh runs/model_limits.sh` runs one device in the `hsa` folder at ten of the limits above at every corner, and 5 nm outside each at the corner that sets it. Every length at a limit simulated, and every length outside one stopped on the card and the check that the reader names.

| device | W (um) | L at the limit (um) | ngspice at tt, ss, ff, sf and fs | L 5 nm outside it, corner | ngspice there |
|---|---|---|---|---|---|
| nfet_01v8 | 4.0 | 20.195 | simulates with nshort_model.17 | 20.2 at tt | stops: could not find a valid modelname |
| nfet_01v8 | 0.42 | 18.8 | simulates with nshort_model.41 | 18.805 at ss | stops with nshort_model.41: Fatal: Pclm = -1.72786e-05 is not positive. |
| pfet_01v8 | 0.42 | 19.965 | simulates with pshort_model.41 | 19.97 at ss | stops with pshort_model.41: Fatal: Pclm = -9.24819e-05 is not positive. |
| pfet_01v8 | 0.545 | 6.31 | simulates with pshort_model.42 | 6.315 at ff | stops with pshort_model.42: Fatal: Pclm = -0.0001084 is not positive. |
| pfet_01v8 | 0.545 | 19.555 | simulates with pshort_model.41 | 19.55 at ff | stops with pshort_model.41: Fatal: Pclm = -6.85604e-06 is not positive. |
| pfet_01v8 | 1.0 | 5.555 | simulates with pshort_model.26 | 5.56 at ss | stops with pshort_model.26: Fatal: Pclm = -2.46118e-05 is not positive. |
| pfet_01v8 | 1.005 | 5.94 | simulates with pshort_model.26 | 5.945 at ss | stops with pshort_model.26: Fatal: Pclm = -1.84117e-05 is not positive. |
| pfet_01v8 | 6.975 | 7.995 | simulates with pshort_model.10 | 8.0 at ff | stops with pshort_model.9: Fatal: Pclm = -8.38285e-05 is not positive. |
| pfet_01v8 | 7.0 | 20.195 | simulates with pshort_model.1 | 20.2 at tt | stops: could not find a valid modelname |
| pfet_01v8_lvt | 0.545 | 0.89 | simulates with plowvt_model.41 | 0.895 at ff | stops with plowvt_model.41: Fatal: Pclm = -1.37081e-05 is not positive. |

At the four sizes that stopped on pclm in the runs without hsa at commit aeada44 (nfet_01v8 at 0.42/18.805 um, pfet_01v8 at 0.42/19.97 and 1.005/5.945 um, pfet_01v8_lvt at 0.545/0.895 um), ngspice printed the same value under hsa, so hsa does not change Leff or Weff. The last three runs of the script use the `kit` folder. There pfet_01v8 at W = 1 um, L = 5.56 um at ss and nfet_01v8 at W = 0.42 um, L = 18.805 um at ss simulate, because `ng_nomodcheck` skips BSIM4's checks, while nfet_01v8 at W = 4 um, L = 20.2 um still finds no card. Sign-off's start-up file sets `ng_nomodcheck` too, so the reader's pclm limits are stricter than sign-off.

The tests "sizes: ngspice simulates nfet_01v8 at the reader's limit and finds no bin 5 nm past it" and "sizes: ngspice stops pfet_01v8 at W 0.42 um at ss 5 nm past the reader's limit, on pclm" run the first and the third of these pairs again with the limits that the reader computes, the first at all five corners, in a folder with the `.spiceinit` of the `hsa` folder. `make test` passed 229 tests and failed none at this commit, in 124 s.
