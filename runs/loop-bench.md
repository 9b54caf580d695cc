# Loop bench without gmin stepping

The loop bench (`benches/loop.tcl` with `benches/loop.sp`, rows `phase_margin` and `input_phase_margin`) measures both loops at 48 points (three Cdl, two Rct, two Rs, four states) at each of the five CI corners, each point at electrode currents of -50, 0 and +50 nA. Before this change one point solved its operating point fifteen times (three `op` and twelve `ac`, each `ac` solving it again from nothing), and every one of the fifteen went through failed direct iteration, failed spice3 gmin stepping and source stepping. This report gives the cause, the change, the figures before and after at every point, and the times. "Before" is commit 19412e9; "after" is the tree of the change that brings this report, whose parent is 19412e9. ngspice 45 in signoff's compatibility mode (`ngbehavior=hsa`) throughout.

## Why Newton's method failed

Tried on copies of the run folder of the point tt, Rs = 10 kohm, Cdl = 100 pF, Rct = 10 Mohm, state 0, with gmin and source stepping switched off (`.options gminsteps=0 srcsteps=0`), so that only direct iteration from the kit's initial guess ran:

| variant | netlists | result |
|---|---|---|
| the bench as it was | extracted | no convergence; node voltages NaN; ngspice's transient fallback then stopped with "timestep too small" |
| servo inductor (1e17 H) replaced by a 0 V source | extracted | no convergence; the transient fallback "finished successfully" on a point with IN 237 mV off VWE and 1.26 uA through the servo, which is no operating point |
| servo inductor of 1e-3 H | extracted | as above, IN 207 mV off VWE |
| nodesets on the top-level nets (IN, SENSE, the electrode, N, VINT, OUT, servo and both buffer outputs) at their design values | extracted | as above, IN 82 mV off VWE |
| the steering stand-ins at 1e9 ohm instead of 1e15 ohm | extracted | no convergence, fallback stopped |
| input buffer replaced by resistors | extracted | no convergence, fallback stopped |
| direct iteration limit 1000 and 5000 (`itl1`) | schematic | not converged after 2425 and 6017 iterations, fallback |
| source stepping alone (`.options noopiter gminsteps=0`) | both | converged: 356 iterations for the first operating point of the run and 770 for each later one (schematic) |
| nodesets on every node from the solved point | schematic | converged in 6 iterations, on the same point |

So neither the servo inductor nor the 1e15 ohm stand-ins is the cause: Newton's method from the kit's initial guess does not reach the operating point of the two amplifiers, whose nodes are fed by currents of tens of nA, and the amplifier loop alone fails as well. The fallback that follows a failed ladder is dangerous: ngspice takes the end of a 10 us transient as the operating point and says so only in two notes.

## The change

`benches/loop.tcl` (a command bench with `cell = ["opamp", "inbuf", "mim_4x4"]`) runs the template `benches/loop.sp` twice:

1. the operating point at no electrode current alone, with `.options noopiter gminsteps=0 klu` (source stepping, no gmin stepping), its node voltages written by `wrnodev`;
2. the measurement as before (three currents, both loops by Tian's method from 0.01 Hz, the 10 mV check on VINT), with those voltages as `.nodeset` lines and `.options gminsteps=0 reltol=1e-4 klu`.

The script fails the bench when either log shows "Transient op started" (the fallback), when KLU could not place a nodeset, when ngspice reports an error or quits, and when IN is more than 20 mV off VWE or VINT more than 10 mV off its level at any current (the deck quits). It prints `in_off_mv`, `vint_off_mv`, `stepped_ops` (operating points of the second run that needed stepping) and the margins. Two choices were measured on the point above:

- reltol 1e-4 in the second run: from nodesets Newton stops at the first step within tolerance, and at the default 1e-3 the input margin moved by up to 0.37 degrees (58.24 against 58.51 on the schematic); at 1e-4 it agrees within 0.01 degrees with source stepping at 1e-3, 1e-4 and 1e-5 alike. At 1e-6 source stepping itself fails.
- KLU: the second run took 2.24 s against 4.25 s with Sparse, with margins equal to 1e-8 degrees. KLU cannot add a matrix element for a nodeset, so the two nodes that only sources and the servo inductor touch (servo and target) take none.

## Figures before and after

`signoff sim signoff/channel.toml loop` (extracted netlists, all 240 points) on 19412e9 and on the change, compared by `sh runs/loop_compare.sh BEFORE AFTER` over the 1440 loop files (six a point): the largest margin difference is 0.049 degrees (ss_cold, Cdl = 10 nF, Rct = 10 Mohm, Rs = 10 kohm, state 3, input loop at +50 nA, 80.890 against 80.939), the largest change of a crossing frequency 0.19 % (tt, Cdl = 10 nF, Rct = 10 Mohm, Rs = 275 ohm, state 0, input loop at +50 nA). The rows' worst values: `phase_margin` 73.8185 before, 73.8186 after; `input_phase_margin` 63.5685 before, 63.5678 after (both at ff_hot). `stepped_ops` was 0 at all 240 points, and `in_off_mv` at most 5.58 mV.

Ten points, each figure the row's (the least margin over the three currents) with its crossing:

| point | pm_deg before | after | pm_hz before | after | pm_in_deg before | after | pm_in_hz before | after |
|---|---|---|---|---|---|---|---|---|
| tt cdl=100p rct=10meg rs=10k state=0 | 90.5193 | 90.5186 | 4.6341e+05 | 4.6334e+05 | 73.6622 | 73.6758 | 5.2505e+06 | 5.2484e+06 |
| ff_hot cdl=100p rct=1meg rs=275 state=3 | 73.8185 | 73.8186 | 3.9197e+05 | 3.9197e+05 | 63.6104 | 63.6100 | 6.5569e+05 | 6.557e+05 |
| ff_hot cdl=100p rct=1meg rs=275 state=0 | 77.6386 | 77.6386 | 4.4134e+05 | 4.4134e+05 | 63.5685 | 63.5678 | 6.6438e+05 | 6.644e+05 |
| ss_cold cdl=10n rct=10meg rs=10k state=3 | 97.7067 | 97.7068 | 4.298e+05 | 4.298e+05 | 73.2591 | 73.2585 | 6.0008e+06 | 6.0009e+06 |
| sf_cold cdl=1n rct=1meg rs=275 state=1 | 91.2577 | 91.2578 | 4.5112e+05 | 4.5112e+05 | 94.5225 | 94.5214 | 70434 | 70406 |
| fs_hot cdl=10n rct=10meg rs=10k state=2 | 82.5875 | 82.5872 | 3.6027e+05 | 3.6022e+05 | 79.7851 | 79.7971 | 4.3512e+06 | 4.3496e+06 |
| tt cdl=1n rct=1meg rs=275 state=2 | 87.2375 | 87.2376 | 4.0468e+05 | 4.0468e+05 | 93.8697 | 93.8698 | 64447 | 64449 |
| ss_cold cdl=100p rct=1meg rs=10k state=0 | 101.5694 | 101.5694 | 4.99e+05 | 4.9899e+05 | 71.4339 | 71.4349 | 5.9963e+06 | 5.9962e+06 |
| fs_hot cdl=100p rct=10meg rs=275 state=1 | 82.4762 | 82.4763 | 3.5967e+05 | 3.5967e+05 | 65.4040 | 65.4040 | 6.1195e+05 | 6.1195e+05 |
| sf_cold cdl=10n rct=1meg rs=10k state=3 | 90.4468 | 90.4469 | 4.5395e+05 | 4.5394e+05 | 71.6412 | 71.6426 | 6.3555e+06 | 6.3553e+06 |

## Notes of the operating points, a point

From the run folders of the two runs above, at every one of the 240 points alike:

| | "gmin stepping" lines | source steppings | transient fallbacks |
|---|---|---|---|
| before | 30 (15 started, 15 failed) | 15 | 0 |
| after, first run | 0 | 1 | 0 |
| after, second run | 0 | 0 | 0 |

The one source stepping left is the first run's, whose cause is the one above.

## Times

| what | before | after |
|---|---|---|
| one point (tt, Rs = 10 kohm, Cdl = 100 pF, Rct = 10 Mohm, state 0), the bench alone on one core (ngspice on the run folder's deck before, `tclsh benches/loop.tcl` after), three runs | 11.5 to 13.2 s | 3.2 to 3.6 s |
| the same point by `taskset -c 0,1 signoff sim signoff/channel.toml loop --corner tt --at ...`, extracted (signoff extracts the cells each time), two runs | 17.5, 17.7 s | 8.2, 9.3 s |
| the same, `--schematic` | 10.8, 11.7 s | 4.2, 4.4 s |
| the whole loop bench, `signoff sim signoff/channel.toml loop` on eight cores, with other work on the machine | 6 min 39 s wall, 49.2 min CPU | 1 min 52 s wall, 11.8 min CPU |
| spec check of `signoff/channel.toml` in `.ci/run` on two cores | 1719 s (commit 19412e9) | 635 s (commit 4734531) |

## CI wall times on two cores

A fresh clone of main, `env -i PATH=$PATH CI=true`, `taskset -c 0,1 .ci/run`, exit 0 each time:

| commit | wall time | spec check of the channel | spec check of the primitives |
|---|---|---|---|
| e5a1844 | 40 min 07 s | 1681 s | 371 s |
| 19412e9 | 40 min 46 s | 1719 s | 380 s |
| 4734531 (this change) | 23 min 57 s | 635 s | 396 s |

## Tests

`tests/test_loop_bench.tcl`: the conversion of `wrnodev` lines into nodesets (servo and target left out), a garbled line, a file of comments only and a missing file refused, a log with the transient fallback or a nodeset that KLU could not place refused, the script outside signoff refused, a deliberately unsolvable circuit (`tests/cases/loop_unsolvable.spice`: a current into a node that only a capacitor takes) failing the bench with no margin printed and no loop measured, and a circuit whose amplifier output is held at 0.3 V (`tests/cases/loop_off_level.spice`) failing on the 10 mV check. `tests/test_opamp.tcl` runs the bench itself at state 2 on the schematic and requires `stepped_ops = 0` and the crossing of the hand-checked case within 1 %.
