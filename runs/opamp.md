# Integrator amplifier

The figures below come from `signoff run signoff/channel.toml` at commit 4ae4eb7, which ended `SIGNOFF OPEN` (the amplifier has no layout yet, so its rows are met on the schematic only), unless a section names another command. In that run the amplifier is its schematic `blocks/opamp/opamp.spice`, and `mim_4x4`, which has a layout, is Magic's extraction: 49.6 fF more between its plates, 101.8 fF from the bottom plate (VINT) and 7.1 fF from the top plate (N) to the substrate. `signoff sim ... --schematic` uses the schematic of `mim_4x4` instead. Every bench feeds IBIAS at its nominal 20 nA at every corner. The bias block that will set its spread is not built, so the spread is run separately below.

## Operating point, gain, margin at the CI corners

The `op` bench holds the amplifier as a follower with the output at VAGND - 0.47 V, VAGND and VAGND + 0.47 V (0.33, 0.80 and 1.27 V) and prints the smallest figure over the three. The saturation margin is Vds less the larger of Vdsat and 4 UT, over every device of the amplifier. `dc_gain` is the gain at 1 Hz with the output held by a DC servo at the three levels of the row, the phase margin the smallest over the 48 points of the loop row, each at input currents of -50, 0 and +50 nA. The 48 points are the 4 states times 12 electrode cases (Cdl, Rct, Rs), and the electrode does not reach N until the input buffer exists, so the 12 cases of a state give the same figures.

| corner | tail Vsd (mV) | smallest saturation margin (mV) | first stage (uA) | second stage (uA) | supply (uA) | dc_gain (dB) | smallest phase margin (deg) | its state and crossover | largest VINT error (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 496.4 | 226.5 | 0.397 | 0.601 | 1.019 | 90.69 to 91.85 | 92.6 | 3, 454 kHz | 0.087 |
| ss_cold | 367.1 | 239.2 | 0.395 | 0.601 | 1.016 | 90.44 to 91.42 | 105.2 | 3, 521 kHz | 0.086 |
| ff_hot | 633.4 | 211.7 | 0.399 | 0.602 | 1.021 | 90.69 to 92.08 | 79.7 | 3, 430 kHz | 0.087 |
| sf_cold | 323.3 | 232.6 | 0.394 | 0.600 | 1.015 | 90.43 to 91.40 | 96.0 | 3, 497 kHz | 0.071 |
| fs_hot | 682.2 | 211.7 | 0.400 | 0.602 | 1.022 | 90.44 to 91.85 | 88.8 | 3, 413 kHz | 0.106 |

| row | limit | worst | where |
|---|---|---|---|
| `dc_gain` | at least 70 dB | 90.43 dB | sf_cold, output at VAGND - 0.4 V |
| `phase_margin` | at least 55 degrees | 79.69 degrees | ff_hot, state 3 |
| `offset_sigma` | at most 2 mV | 1.310 mV | tt, sigma of 40 samples |
| `opamp_headroom` | at least 0 mV | 211.65 mV | fs_hot |

The supply is the current from VDD into the amplifier, the two bias diodes included: 0.397 uA in the first stage against the budget's 0.8 uA, and 0.621 uA in the second stage and the bias against 1.0 uA, at tt.

The loop bench puts a 200 fF capacitor on N for the input buffer's output, which is not built yet, and 20 fF on VINT for the comparator's input. The reset switch is the kit's nfet_01v8 of W/L = 1/0.15 um, a stand-in until the switches are built. Its gate is at VDD in state 0 and at 0 V in the others.

The row holds the output at VAGND - 0.4 V and VAGND + 0.4 V. At the ends of the whole output range, 0.33 and 1.27 V, `signoff sim signoff/channel.toml dcgain --corner C --schematic --at vout=-0.47,0.47` at commit 4b49f21 (the amplifier as at 4ae4eb7) gives at least 89.16 dB (fs_hot, 0.33 V); the least at each corner is 89.67 dB at tt, 89.58 dB at ss_cold, 89.43 dB at ff_hot, 89.59 dB at sf_cold and 89.16 dB at fs_hot, all at 0.33 V.

## Bias spread

`signoff sim signoff/channel.toml op dcgain loop --corner C --schematic --at ibias=I` at commit 4ae4eb7, with the lowest and the highest Iref of the report "Design point" (the continuous card's tc1), gave:

| corner | IBIAS | supply (uA) | smallest saturation margin (mV) | tail Vsd (mV) | dc_gain (dB) | smallest phase margin (deg) |
|---|---|---|---|---|---|---|
| ss_cold | 13.9 nA | 0.706 | 239.3 | 381.6 | 90.08 to 90.90 | 93.7 |
| ff_hot | 29.7 nA | 1.516 | 204.2 | 615.1 | 90.70 to 92.49 | 93.9 |

These runs use the schematic of `mim_4x4`. At 20 nA the same command gives 94.6 degrees at tt, against 92.6 degrees in the sign-off run with the extracted array.

## Crossover against the hand value

At state 2 and tt, with no input current, the loop gain falls through one at 464.0 kHz with 96.4 degrees. The hand value GBW Cf / (Cf + C_N), with GBW = gm1 / (2 pi Cc), takes gm1 = 3.83 uS (the four input units of INN at their operating point), Cc = 1.240 pF, Cf = 4.960 pF and Cf + C_N = 5.423 pF (a current into N of a copy of the loop whose output is held, at 1 kHz), and gives 449.5 kHz, so the loop crosses 3 % above it. The test "opamp: crossover of the integrator loop at state 2" of `make test` at commit 4ae4eb7 runs `tests/cases/opamp_crossover.sp` with the schematic netlists and holds the ratio within 35 %. A second test runs `benches/loop.sp` at state 2 and finds its crossover within 1 % of the case's.

## Run times

Each bench at tt on one core, `/usr/bin/time taskset -c 7 signoff sim signoff/channel.toml BENCH --corner tt --schematic -j 1` (and `--samples 40` for `offset`) at commit 4ae4eb7, on the 8-core machine of this project:

| bench | runs at one corner | wall time | user time |
|---|---|---|---|
| `op` | 1 | 1.4 s | 1.1 s |
| `dcgain` | 6 | 4.6 s | 3.9 s |
| `offset` | 40 samples | 22.6 s | 17.7 s |
| `loop` | 48 | 137.5 s | 129.7 s |

The loop bench takes about 2.7 s of one core a run, two AC sweeps of 201 points at each of three electrode currents, and the 240 runs of the five CI corners about 11 minutes of one core. The whole sign-off run of the channel took 139.5 s of wall time on 8 cores, 134 s of it in the spec check.
