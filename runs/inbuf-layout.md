# Layout of the input buffer

`make` builds the input buffer's layout with `blocks/inbuf/build.tcl` after the primitives and the integrator amplifier. The figures below come from commit df9ab8d on the 8-core machine of this project, unless a line names another command or commit. `signoff run signoff/channel.toml` there ended `SIGNOFF OPEN`: drc, lvs, pex, lef and lock passed for `opamp`, `inbuf` and `mim_4x4`, and every row that failed is on the pending list. The run of the commit that adds this report is recorded in "Times" below.

## The block

The buffer is 50 placed cells, each in its own ring, inside a closed p-tap ring on VSS: `string_p_ib` and `string_n_ib` (two rows each), two `device_p_narrow`, 24 `device_n_sink`, ten `device_p_tail`, three `device_p_bias`, two `device_n_vc`, two `device_n_cascode`, `device_n_cg`, `mirror_plvt_top` and `quad_p_fast`. It is 336.68 by 152.34 um, 51290 um2 in signoff's area figure, of which the cells' outlines are 36478 um2 and the two string mirrors 29156 um2.

| check of `signoff run signoff/channel.toml` | result |
|---|---|
| drc | no violation in the kit's KLayout deck and in Magic's full rules |
| lvs | 218 devices and 8 ports match `blocks/inbuf/inbuf.spice` |
| pex | C extraction (`parasitics` left at its default, "c"): 752 capacitors, 1524.6 fF between nets other than the supply pair and 2597.5 fF from VDD to VSS, no resistors |
| lef | 8 pins, every piece of metal under a PIN or OBS |

The largest capacitances outside the supply pair:

| between | fF | where |
|---|---|---|
| VDD and P0 | 197.9 | the gate tracks of the two `string_p_ib` rows and the poly of their 56 columns over the wells |
| VSS and N0 | 169.4 | the same for the two `string_n_ib` rows |
| VSS and NB | 141.4 | the gates of 24 sinks of 2/20 um and the NB runs |
| TWIN and P0, TWIN and N0 | 63.6, 57.7 | the `string_p_ib` drain tracks beside their gate tracks |
| IN and N0 | 53.1 | the `string_n_ib` drain tracks beside their gate tracks |
| IBIAS and VDD | 43.2 | the gates of the thirteen pMOS bias devices over their sources and wells |
| VDD and TAIL | 34.4 | the tail devices' drains in their wells |

The nodes that set the input loop carry little of it: GATE 4.4 fF in all (1.2 fF of it to X, mostly the top mirror's own tracks), X 5.7 fF, FL and FR 37.5 and 37.7 fF. P0, N0 and NB are bias nodes with roughly 90, 70 and 8 pF of gate oxide on them (Cox W L of the gates that they drive), beside which their wiring is small.

## What the layout changed in the schematic

1. **IB and its twin as cells.** The strings of `blocks/inbuf/strings.spice` became cells of the size table, with the same gate sizes: `string_n_ib` (1:1, each group one string of 20 gates of 5/20 um) twice in parallel for N0 and N1, `string_p_ib` twice in parallel for P1 and P2, and P0 as two `device_p_narrow` of seven 0.84/20 um gates in series. P1 and P2 share P0's gate and neither is a diode, so `string_p_ib` is a gated string mirror: its ratio G:1:1 gives two output groups and a gate track G of their own (see "Gated string mirrors" below). Each row holds both of its groups in common centroid. The old strings moved to `runs/settling_rs10k/strings.spice`, where the variants of the report "Settling at Rs = 10 kohm" still include them. With the strings split into rows of half the width, `ib_match` rose by about 6 % (0.137 to 0.145 % at tt, 0.159 to 0.168 % at ss_cold) and IB from 323.7 to 328.4 nA at tt.
2. **No gate capacitor on GATE.** The first design put a 0.42/0.6 um gate (about 2 fF) on GATE to balance the input loop between Rs = 275 ohm and Rs = 10 kohm. The extraction adds 4.4 fF there at the least, from the top mirror's tracks and the cascode's drain as much as from the wiring, so the gate is gone.
3. **A sixth fold sink a side.** With the gate gone, the input margin at Rs = 275 ohm and Cdl = 100 pF was still 51.4 degrees at ff_hot on extraction. One more 2/20 um sink a side raises the fold current from about 600 to 720 nA and the cascode current from about 200 to 320 nA, which lowers the amplifier's output resistance (the buffer amplifier's gain at tt, GATE's move over SENSE's 0.2 mV in `tests/cases/inbuf_hand.sp`, went from 95.9 on the schematic of commit 285dcea to 72.7 on that of df9ab8d) and raises the top mirror's pole. It costs 0.24 uA of supply and raises the top mirror's share of the offset.
4. **The loop bench's first operating point.** With the sixth sinks extracted, the loop bench's operating point at tt with Rct = 1 Mohm in states 1 to 3 ended on a point that is no solution of the circuit (nodes of the integrator amplifier above VDD, VINT 0.40 V off its level), which the bench's own check refused. `benches/loop.sp` now sets `.options gminsteps=100`: ngspice then takes its spice3 gmin stepping, which fails at those points, and source stepping, which reaches the operating point. Tried on a copy of the run folder with ngspice in the compatibility mode of signoff's runs (their logs say "hs a"; `set ngbehavior=hsa` in a `.spiceinit` here): `noopiter` still ends on the false point, `gminsteps=0` reaches it but moves `pm_in_deg` by 0.02 degrees at a point that converged before, and `gminsteps=100` gives that point's `pm_deg` (90.5186) and `pm_in_deg` (64.4239) as before, at about 48 % more time a run (10.1 s against 6.8 s on one core).

### How the input margin was reached

Each step below ran `signoff sim signoff/channel.toml loop --corner C --at cdl=100p --at rct=10meg` on a working tree (not committed), with the extracted buffer and amplifier, except the first two lines. The Rs = 275 ohm columns give the smallest input margin over the four states; the Rs = 10 kohm columns give the largest of the eight values that the command printed, which is the 10 kohm case, whose four states lie within a degree of each other. The schematic line gives the smallest of each case.

| layout | wiring on GATE | 275, ff_hot | 275, sf_cold | 10k, ff_hot | 10k, sf_cold |
|---|---|---|---|---|---|
| the first design with its strings as cells, on the schematic (`--schematic`) | none | 67.06 | | 66.61 | 60.80 (report "Input buffer on schematic") |
| first routing, GATE on metal 3 and 4 over about 70 um, the 2 fF gate kept (the whole `signoff run`, smallest of each case over both Rct) | 11.3 fF | 38.47 | 39.05 | | 70.58 |
| GATE and X on metal 2, the cells reordered | 5.9 fF | 45.49 | | 73.79 | |
| the 2 fF gate removed | 5.9 fF | 49.82 | 50.65 | 69.84 | 63.95 |
| X brought in from the mirror's other side | 4.4 fF | 51.37 | 52.14 | 67.77 | 61.74 |
| a common-gate device of 0.42/0.5 um instead of 0.42/1 um, tried and dropped | 4.4 fF | 51.26 | 52.15 | 61.91 | 54.47 |
| a bias diode of 4.4 instead of 5 um (every current 13.6 % up, IB too), tried and dropped | 4.4 fF | 51.75 | 52.65 | 65.98 | 59.82 |
| a sixth fold sink a side (df9ab8d) | 4.4 fF | 63.58 | 65.16 | 75.86 | 70.31 |

Which parasitics cost the margin was found on the extracted netlist of the fifth line, at ff_hot, Rs = 275 ohm, Cdl = 100 pF, Rct = 10 Mohm, state 0, by deleting the extracted capacitors that touch one group of nets from a copy of the run's `cells.spice` and running its deck again with ngspice and `checks/margin.tcl` (a scratch script, not committed): 51.43 degrees with every capacitor, 67.39 with none of the buffer's, 64.47 without GATE's nine (4.4 fF), 56.67 without X's, 54.90 without the VSS ones, 53.45 without FL's and FR's, 53.26 without the VDD ones, and 51.61 to 51.73 without those of TAIL, SENSE and VWE, or OUT. GATE costs about 3 degrees a femtofarad. Adding sinks to the same netlist in the same way at sf_cold gave 65.24 (Rs = 275 ohm) and 70.13 (10 kohm) degrees with one more sink a side, and 73.25 and 76.34 with two; one was taken, for the supply and the offset. More current through a smaller diode moves the pair, the cascodes and the mirror together and left the margin where it was; more cascode current alone lowers the amplifier's output resistance, which moves its output pole away from the loop's crossover near 1 MHz at Rs = 275 ohm.

On the schematic alone, which has none of the wiring, the present design keeps its Rs = 275 ohm case at 82.6 to 84.1 degrees but its Rs = 10 kohm case falls to 51.60 at sf_cold, 53.54 at ss_cold, 58.44 at tt, 60.98 at ff_hot and 63.32 at fs_hot (`signoff sim signoff/channel.toml loop --schematic`, working tree of df9ab8d). The design is balanced for its extraction, which is what signoff judges.

## Rows on the extracted netlists

Every row ran at every CI corner on the extracted `inbuf`, `opamp` and `mim_4x4` (C extraction).

| corner | input margin, Rs = 275 ohm (deg) | input margin, Rs = 10 kohm (deg) | `phase_margin` (deg) | `settling` (LSB) | `settling_rs10k` (LSB) | `inbuf_inl_share` (LSB) | `ib_match` (%) |
|---|---|---|---|---|---|---|---|
| tt | 64.29 | 73.62 | 86.33 | 0.0732 | 11.01 | 0.0238 | 0.145 |
| ss_cold | 65.47 | 71.34 | 97.34 | 0.0481 | 10.38 | 0.0214 | 0.168 |
| ff_hot | 63.57 | 74.97 | 73.82 | 0.1084 | 11.66 | 0.0263 | 0.127 |
| sf_cold | 65.16 | 69.76 | 90.05 | 0.0374 | 9.97 | 0.0218 | 0.138 |
| fs_hot | 65.40 | 76.90 | 81.61 | 0.1689 | 12.65 | 0.0258 | 0.155 |

| corner | IB (nA) | twin (nA) | offset at zero current, no mismatch (mV) | smallest saturation margin, 42 devices (mV) | supply of the block (uA) |
|---|---|---|---|---|---|
| tt | 328.37 | 328.85 | 1.03 | 156.5 | 2.266 |
| ss_cold | 338.99 | 339.56 | -1.62 | 164.1 | 2.266 |
| ff_hot | 318.51 | 318.92 | 4.67 | 122.5 | 2.262 |
| sf_cold | 335.40 | 335.86 | -1.26 | 140.1 | 2.254 |
| fs_hot | 325.09 | 325.59 | 5.43 | 119.2 | 2.280 |

| row | limit | extracted | schematic of df9ab8d | first design on schematic (commit 295aabd) |
|---|---|---|---|---|
| `input_phase_margin` | at least 55 deg | 63.57 (ff_hot) | 51.60 (sf_cold) | 60.80 (sf_cold) |
| `phase_margin` | at least 55 deg | 73.82 (ff_hot) | 81.86 (ff_hot) | 81.48 (ff_hot) |
| `settling` | at most 0.5 LSB | 0.1689 (fs_hot) | 0.1725 (fs_hot) | 0.0201 (fs_hot) |
| `settling_rs10k` | at most 0.5 LSB | 12.65 (fs_hot), out of reach | 12.66 (fs_hot) | 9.12 (fs_hot) |
| `inbuf_inl_share` | at most 0.2 LSB | 0.0263 (ff_hot) | 0.0263 (ff_hot) | 0.0207 (ff_hot) |
| `ib_match` | at most 0.2 % | 0.168 (ss_cold) | 0.168 (ss_cold) | 0.159 (ss_cold) |
| `ib_sigma`, 40 samples at tt | at most 0.1 % | 0.0813 | 0.0863 | 0.078 |
| `inbuf_offset`, 40 samples at tt | at most 0.33 mV | 7.21, missed | 4.95 | 5.24 |

The schematic column is `signoff sim signoff/channel.toml BENCH --schematic` for `inbuf_dc`, `settling` and `loop` on the working tree of df9ab8d. A C extraction leaves the operating point as it is, so the DC figures agree to the printed digits; the settling error moves by 2 %. The loop's input margin moves most, as the section above explains: the extraction's capacitance on GATE takes the place of the gate that the first design had. Against the first design, the lower gain of the sixth sinks is what moved `settling` (0.020 to 0.169 LSB at fs_hot, still a third of its limit), `settling_rs10k` (9.12 to 12.65 LSB; out of reach in either design) and the INL share (0.021 to 0.026 LSB).

The two mismatch figures use the same seeds, but the extraction orders the devices differently, so each sample's draws fall on other devices. Over 200 samples at tt (`signoff sim signoff/channel.toml inbuf_dc --corner tt --samples 200`, with and without `--schematic`, working tree of df9ab8d) `inbuf_offset` is 6.80 mV extracted and 6.23 mV on the schematic, and `ib_sigma` 0.0839 % and 0.0882 %: the 40-sample figures of 4.95 and 7.21 mV are two draws of about 6.5 mV, each with a standard error of about 11 %. The offset was 5.2 to 5.3 mV before the sixth sinks: the top mirror's share grows with its current.

`ib_sigma` keeps about 16 % of its bound. The IB strings could therefore shrink by at most about a third of their 19200 um2 of gate before that row binds; they were not resized.

## Bias spread

The plan designs the input loop at the top of the card-scaled bias spread (IBIAS 29.7 nA) and checks settling and the INL share at its bottom (13.9 nA). With `signoff sim signoff/channel.toml loop --corner C --at ibias=I --at cdl=100p` on the extracted blocks (working tree of df9ab8d, Cdl = 100 pF only, where the margin is smallest): at 29.7 nA the smallest input margin is 59.68 (tt), 57.08 (ss_cold), 60.79 (ff_hot), 54.98 (sf_cold) and 63.43 (fs_hot) degrees, all with Rs = 10 kohm, against 42.5 degrees at sf_cold on the first design's schematic; at 13.9 nA it is 62.17 to 63.84 degrees, with Rs = 275 ohm. The sf_cold case at 29.7 nA lies 0.02 degrees under 55. The row `input_phase_margin` is defined at IBIAS = 20 nA, so this case gates nothing; settling and the INL share at 13.9 nA were not run on the present design.

## Gated string mirrors

A strings row whose ratio is written G:A:B draws no diode group: every group runs to an output of its own (OUT1, OUT2), and the gate line goes to a track G one pitch beyond the outputs. Its bench drives G from OUT1's voltage through a unity source, so that OUT1 carries the input current as a diode would, and holds OUT2 at OUT1's voltage; the row `string_p_ib_ratio` holds OUT2 against OUT1 within 0.1 %. `signoff run signoff/primitives.toml` ended `SIGNOFF PASS` with the three new cells (`string_p_ib`, `string_n_ib`, `device_p_narrow`) at commit df9ab8d; their spread over 40 samples at tt is 0.091 % (`string_p_ib`) and 0.069 % (`string_n_ib`), and `checks/layout.py` puts both groups of each at one centroid, (153700, 330) and (114800, 330) nm.

## Layout checks on the block

`python3 checks/layout.py --block inbuf` (run by `make check-layout`) at commit df9ab8d printed 151 lines, three for each of the 50 placed cells and one for the block's ring, and exited 0:

| check | pass | n/a | fail |
|---|---|---|---|
| centroid | 50 | 0 | 0 |
| row-ends | 6 (`quad_p_fast`, `mirror_plvt_top`, both `string_n_ib` and both `string_p_ib`) | 44 (single devices) | 0 |
| ring | 50, and the block's own ring | 0 | 0 |

Both groups of each string row, judged in place on the block's nets, have one centroid: (116340, 2340) and (116340, 30020) nm for the `string_n_ib` rows, (155590, 93560) and (155590, 121240) nm for the `string_p_ib` rows; the quad's two sides at (110060, 59950) nm and the top mirror's at (226710, 56950) nm. The block's ring is one closed loop around all 218 device shapes, with 672 tap contacts on the lower and upper sides and 302 on each of the others.

The build script draws every wire with its net and stops when two wires of different nets on one metal touch or lie closer than the metal's least space (`naptile::block::clashes`), which Magic's rule check does not see because touching shapes simply join. It found none in the committed layout; LVS passed at the first full run.

## Times

| command | wall time | cores | at commit |
|---|---|---|---|
| `make` from a fresh clone (51 primitives and both blocks) | 15.05 s | 1 (`taskset -c 6`) | df9ab8d |
| the input buffer alone, `BUILD=build magic ... blocks/inbuf/build.tcl` | 3.8 to 4.1 s | 1 | df9ab8d |
| `make check-layout` | 1.68 s | 1 | df9ab8d |
| `signoff run signoff/channel.toml` | 6 min 24 s (spec 383 s) | 8 | df9ab8d |
| `signoff run signoff/primitives.toml` | 2 min 23 s | 6 (`taskset -c 0-5`) | df9ab8d |

Each bench at tt on one core, `/usr/bin/time taskset -c 7 signoff sim signoff/channel.toml BENCH --corner tt -j 1` (with `--samples 40` for `offset` and `inbuf_dc`), working tree of df9ab8d:

| bench | runs at tt | extracted | schematic |
|---|---|---|---|
| `op` | 1 | 1.70 s | 0.93 s |
| `dcgain` | 6 | 3.73 s | 2.50 s |
| `offset` | 40 samples | 14.09 s | 13.27 s |
| `loop` | 48 | 553.14 s | 447.81 s |
| `inbuf_dc` | 1 and 40 samples | 292.79 s | 242.62 s |
| `settling` | 2 | 8.82 s | 5.90 s |

`inbuf_dc` and `loop` are the channel's costliest benches. The loop bench took 289.8 s at tt with only the amplifier extracted (report "Layout of the integrator amplifier"); the extracted buffer's 218 MOS, each string gate with the internal nodes of its model, add to every one of its 240 runs at the CI corners. `inbuf_dc` runs 45 times at the CI corners, about 7 s each on one core.

`.ci/run` on a fresh clone of commit e774227 under `taskset -c 0,1`, with an environment cleared by `env -i` but for PATH and CI=true, took 38 min 28 s with exit status 0: 423 tests passed, `SIGNOFF PASS` for the primitives and the example table and `SIGNOFF OPEN` for the channel. The channel's spec check took 1640 s there and the primitives' 349 s, by their reports' own times, against 853.6 s and 327.5 s at commit 72e6781 with the amplifier alone laid out (report "Layout of the integrator amplifier"); the loop bench with both blocks extracted is most of the difference, and the run stays within the 60 minutes of the plan's CI budget. The run of the commit that adds this paragraph is recorded with the next change's records.
