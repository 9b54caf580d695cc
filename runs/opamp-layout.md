# Layout of the integrator amplifier

`make` builds the integrator amplifier's layout with `blocks/opamp/build.tcl` after the primitives. The figures below come from commit 87feacb on the 8-core machine of this project, unless a line names another command. `signoff run signoff/channel.toml` there ended `SIGNOFF OPEN`: drc, lvs, pex, lef and lock passed, and every row that failed is on the pending list.

## The block

The amplifier is sixteen placed cells: `quad_plvt_long`, `mirror_n1to1_wide`, `device_n_short`, `res_xhigh`, `mim_2x2`, `device_p_diode` and ten `device_p_wide`, each in its own ring, inside a closed p-tap ring on VSS. Nets run on metal 3 and metal 4 only, with a via stack at each pin. The block is 133.68 by 69.34 um in its LEF view, with 9286.7 um2 in signoff's area figure.

| check of `signoff run signoff/channel.toml` | result |
|---|---|
| drc | no violation in the kit's KLayout deck and in Magic's full rules |
| lvs | 70 devices and 6 ports match `blocks/opamp/opamp.spice` |
| pex | 635.9 fF of wiring capacitance, C extraction (`parasitics` left at its default, "c"), no resistors |
| lef | 6 pins, every piece of metal under a PIN or OBS, 133.68 by 69.34 um |

The first layout, at commit 02c3e93, placed the schematic of that commit, whose tail and second-stage source were `mirror_p1to40` and `mirror_p1to60`. It passed the same four checks with 165 devices and 603.9 fF. Commit 87feacb replaced the two mirrors by one 2/2 um diode and ten 20/2 um devices (see "Bias devices" below), and the extracted amplifier went from 165 to 70 MOS.

The largest capacitances of the extracted netlist, outside the supply pair (368 fF from VDD to VSS, mostly the n-wells and rings):

| between | fF | where |
|---|---|---|
| OUT and VSS | 57.6 | the bottom plate of `mim_2x2` over the substrate, and the OUT runs to the six source devices |
| IBIAS and VDD | 32.2 | gates of the eleven pMOS devices over their sources and wells |
| TAIL and VDD | 22.7 | the tail devices' drains in their wells |
| OUT and VDD | 16.5 | the source devices' drains in their wells |
| OUT and CZ | 15.3 | the compensation array's edges and the runs that meet it |
| DA and VSS | 12.6 | the load's diode side |
| IBIAS and OUT | 10.9 | gate-drain overlap of the six source devices |
| INN and INP | 8.5 | the quad's adjacent gate tracks |
| DA and DB | 7.3 | the quad's and the load's adjacent drain tracks |

## Rows on the extracted netlist

Each row below ran at every CI corner on the extracted amplifier. The operating point of a C extraction is that of the schematic: the `op` bench's margins agree with `signoff sim signoff/channel.toml op --corner C --schematic` to the printed digits at all five corners (working tree equal to commit 87feacb), and the least `dc_gain` is 89.7768 dB extracted against 89.7774 dB on the schematic (`signoff sim signoff/channel.toml dcgain --schematic`), both at ss_cold.

| corner | tail Vsd (mV) | smallest saturation margin (mV) | first stage (uA) | second stage (uA) | supply (uA) | least dc_gain (dB) |
|---|---|---|---|---|---|---|
| tt | 498.9 | 226.5 | 0.375 | 0.569 | 0.964 | 90.08 |
| ss_cold | 370.8 | 239.2 | 0.360 | 0.549 | 0.929 | 89.78 |
| ff_hot | 635.6 | 211.7 | 0.380 | 0.575 | 0.975 | 90.09 |
| sf_cold | 325.1 | 234.4 | 0.377 | 0.577 | 0.974 | 89.79 |
| fs_hot | 686.2 | 211.7 | 0.367 | 0.554 | 0.941 | 89.85 |

| row | limit | on the extracted layout | where |
|---|---|---|---|
| `dc_gain` | at least 70 dB | 89.78 dB | ss_cold, output at VAGND - 0.4 V |
| `opamp_headroom` | at least 0 mV | 211.66 mV | fs_hot |
| `offset_sigma` | at most 2 mV | 1.251 mV | tt, sigma of 40 samples |

The `op` bench now finds the 21 devices that must saturate by their nets (`benches/op.tcl`). On the schematic of commit 02c3e93, which still had the mirrors, the script and the former deck, which read one named device of each group, gave the same figures at tt to the printed digits: a margin of 226.49 mV, a tail Vsd of 496.43 mV, 0.39734 uA in the first stage and 0.6013 uA in the second (`signoff sim signoff/channel.toml op --corner tt --schematic`, once with the committed bench and once with the deck of commit 12f399c restored in the working tree). The script then found 111 devices.

`offset_sigma` is 1.251 mV on the extracted layout and 1.400 mV on the schematic (`signoff sim signoff/channel.toml offset --corner tt --schematic --samples 40`). The seeds are the same, but the extraction orders the devices differently, so each sample's mismatch draws fall on other devices; the two figures are two estimates of one sigma, and with 40 samples each has a standard error of about 11 %.

### Loop margin with the extracted amplifier

`phase_margin` comes from the `loop` bench, which holds the input buffer as well. Signoff judges the row only when every cell of the bench is laid out, so the row stayed pending until the input buffer was drawn (report "Layout of the input buffer": 73.82 degrees at ff_hot with both blocks extracted). In the same run it measured the row with the extracted amplifier and `mim_4x4` and the input buffer on schematic (the item `phase_margin/schematic` of the report). The smallest margin over the 48 points of each corner, in three runs of commit 87feacb: the whole schematic (`signoff sim signoff/channel.toml loop --schematic`), the amplifier on schematic with `mim_4x4` extracted (the same command without `--schematic`, on a copy of the configuration named `iso` whose `opamp` had no layout, not committed), and both extracted (the sign-off run):

| corner | schematic (deg) | `mim_4x4` extracted (deg) | amplifier and `mim_4x4` extracted (deg) |
|---|---|---|---|
| tt | 94.39 | 92.41 | 88.51 |
| ss_cold | 105.67 | 103.68 | 99.68 |
| ff_hot | 81.85 | 79.79 | 75.84 |
| sf_cold | 98.32 | 96.31 | 92.29 |
| fs_hot | 89.45 | 87.50 | 83.72 |

Every corner loses about 6 degrees, 7 % at ff_hot: about 2 degrees from the extraction of `mim_4x4`, the integrator's Cf, and about 4 from the amplifier's. The worst point stays state 3 with Cdl = 100 pF and Rs = 275 ohm, and the crossover there falls from 434 kHz (schematic) to 433 kHz with `mim_4x4` extracted at tt. The first layout (commit 02c3e93, with the mirrors) lost the same 6 degrees with both extracted: 83.56 to 77.38 at ff_hot. The amplifier's extraction adds, among others, 57.6 fF from OUT to ground and 15.3 fF across Rc and Cc (table above); which of these moves the margin was not separated. The input buffer's own margin (`input_phase_margin/schematic`) is 60.80 degrees at sf_cold in all three runs, because the amplifier is not in that loop.

### Resistance of the wiring

CI extracts capacitance only. With `parasitics = "rc"` on the amplifier, in a copy of the configuration named `rc` (not committed), `signoff sim signoff/rc.toml loop --corner ff_hot` at commit 72e6781 extracted 70 MOS, 1666 resistors and 276 capacitors and gave a smallest margin of 75.86 degrees at ff_hot, against 75.84 with capacitance alone: the wires' resistance moves the loop by 0.02 degrees. The run took 1 min 46 s on six cores.

## Bias devices

The plan's block table asks for the tail and the second-stage source in a few wide output devices. The first try, four and six devices of W/L = 10/2 um from a 2/2 um diode, gave 0.197 uA in the first stage at tt instead of 0.4 uA, and 0.194 to 0.200 uA at fs_hot and ff_hot (`signoff sim signoff/channel.toml op --corner C --schematic`, working tree of that size, not committed). The kit's width bins make a 10 um device carry about half of five 2 um diodes' current. At W = 20 um the first stage is 0.360 to 0.380 uA and the second 0.549 to 0.577 uA over the CI corners, 6 % under the design's 0.4 and 0.6 uA at tt. Tail and source follow one diode with one device size, so the stage current stays 1.52 times the tail current (0.569 / 0.375 at tt), and the second stage keeps the load's current density.

On the schematic, against the mirrors of commit 02c3e93: `dc_gain` 89.78 dB against 90.43 dB at its worst corner, `offset_sigma` 1.400 against 1.315 mV, and the smallest schematic loop margin 81.85 against 83.56 degrees at ff_hot.

## Layout checks on the block

`python3 checks/layout.py --block opamp` (run by `make check-layout`) at commit 87feacb printed 49 lines, three for each of the sixteen placed cells and one for the block's ring, and exited 0:

| check | pass | n/a | fail |
|---|---|---|---|
| centroid | 16 | 0 | 0 |
| row-ends | 4 (`mirror_n1to1_wide`, `quad_plvt_long`, `res_xhigh`, `mim_2x2`) | 12 (single devices) | 0 |
| ring | 15, and the block's own ring | 1 (`mim_2x2`, which has no ring) | 0 |

The quad's two sides, judged in place on the block's nets, have their centroids at the same point (30540, 34770) nm; the load's two sides at (7840, 9440) nm. The block's ring is one closed loop around all 70 device shapes, with 266 tap contacts on the lower and upper sides and 136 on each of the others.

## Times

| command | wall time | cores | at commit |
|---|---|---|---|
| `make` from `make clean` (48 primitives and the block) | 11.7 s | 1 (`taskset -c 7`) | 87feacb |
| the block alone, `BUILD=build magic ... blocks/opamp/build.tcl` | 1.6 s | 1 | 87feacb |
| `make check-layout` | 1.4 s | 1 | 87feacb |
| `signoff run signoff/channel.toml` | 4 min 2 s | 8 | 87feacb |
| `signoff run signoff/channel.toml`, first layout with the mirrors | 5 min 45 s | 8 | 02c3e93 |
| `signoff run signoff/primitives.toml` | 2 min 0 s | 8 | 87feacb |

Each bench at tt on one core, `/usr/bin/time taskset -c 7 signoff sim signoff/channel.toml BENCH --corner tt -j 1` (with `--samples 40` for `offset`), and the circuit equations of one run of it from `sh runs/bench_equations.sh FOLDER` on the run folders that the sign-off run and these commands left, at commit 87feacb. The loop bench holds the input buffer on schematic in both columns.

| bench | runs at tt | extracted amplifier | schematic | equations, extracted / schematic |
|---|---|---|---|---|
| `op` | 1 | 1.75 s | 0.91 s | (a script's deck, not counted) |
| `dcgain` | 6 | 3.75 s | 3.26 s | 295 / 294 |
| `offset` | 40 samples | 15.3 s | 13.3 s | not counted |
| `loop` | 48 | 289.8 s | 283.6 s | 1113 / 1112 |

With the mirrors of commit 02c3e93 the same loop run took 441.0 s extracted and 435.5 s on the schematic, and one `dcgain` run had 769 equations on the extracted netlist: the bias mirrors' 102 MOS, each with the internal nodes of its model, were most of the amplifier's cost. The extraction adds one equation to the loop and the gain benches, because a C extraction adds capacitors between existing nets. The loop bench is the channel's costliest today; its 240 runs at the five CI corners come to about 24 minutes of one core.

`.ci/run` on fresh clones under `taskset -c 0,1` with an environment cleared by `env -i` but for PATH and CI=true: 30 min 49 s at commit 0571986 and 28 min 25 s at commit 12f399c (the two previous merges, whose records were not committed then), and 24 min 15 s at commit 72e6781, the first with the amplifier's layout, with exit status 0, `SIGNOFF PASS` for the primitives and the example table and `SIGNOFF OPEN` for the channel. In that run the channel's spec check took 853.6 s and the primitives' 327.5 s, by their reports' own times. The same command gave 24 min 14 s at commit ef698c7 and 22 min 33 s at commit 285dcea, each with exit status 0 and 397 tests; the runs with the input buffer laid out are in the report "Layout of the input buffer".
