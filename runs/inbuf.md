# Input buffer on schematic

This report holds the first design of the buffer, on its schematic (figures of commit 295aabd unless a line names another). The layout changed the design: IB and its twin became cells of the size table, the gate on GATE was removed and a sixth fold sink a side was added. The present design and its figures on extraction are in the report "Layout of the input buffer".

`inbuf` holds IN at VWE with a regulated common-gate stage. A folded-cascode buffer amplifier (pfet_01v8 pair of four 8/1 um units a side, about 400 nA a side, nMOS sinks, cascodes and a pfet_01v8_lvt top mirror) drives the gate of the common-gate device, which passes IB - IIN from OUT into IN. IB is sunk at IN by a string of 20 nfet gates of 10/20 um, and its twin is sourced into TWIN by a string of 14 pfet gates of 20/20 um, each copied from its own diode string. All figures below are from `signoff run signoff/channel.toml` at commit 295aabd on the schematic, with IBIAS held at 20 nA by the benches, unless a line says otherwise.

| row | bound | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| `input_phase_margin` (deg, least of 48 points and three currents) | at least 55 | 64.97 | 61.89 | 66.83 | 60.80 | 68.11 |
| `phase_margin` (deg) | at least 55 | 94.69 | 107.48 | 81.48 | 98.16 | 90.64 |
| `settling` (LSB, Rs = 275 ohm) | at most 0.5 | 0.0069 | 0.0039 | 0.0131 | 0.0027 | 0.0201 |
| `settling_rs10k` (LSB) | at most 0.5 | 7.93 | 7.42 | 8.53 | 7.12 | 9.12 |
| `inbuf_inl_share` (LSB) | at most 0.2 | 0.0184 | 0.0163 | 0.0207 | 0.0165 | 0.0203 |
| `ib_match` (%) | at most 0.2 | 0.137 | 0.159 | 0.120 | 0.130 | 0.146 |
| IB (nA) | 300 nominal | 323.7 | 334.8 | 313.3 | 331.0 | 320.1 |
| offset at zero current (mV, no mismatch) | none | 1.08 | -0.94 | 3.94 | -0.68 | 4.68 |
| smallest saturation margin (mV) | none | 159.7 | 168.7 | 125.6 | 143.7 | 122.7 |
| supply of the block (uA) | 1.8 in the plan | 2.00 | 2.01 | 1.99 | 2.00 | 2.01 |

Over 40 mismatch samples at tt, `ib_sigma` is 0.078 % (bound 0.1 %) and `inbuf_offset` is 5.24 mV (bound 0.33 mV, missed). The input margin is smallest with Rs = 10 kohm, Cdl = 100 pF and Rct = 10 Mohm, where the loop crosses near 10 MHz. Its other extreme is Rs = 275 ohm with Cdl = 100 pF, where it crosses near 1 MHz. The 2 fF gate on the amplifier's output balances the two cases.

## Offset

The buffer amplifier's offset misses its row by a factor of 16. Its largest share comes from the top mirror, whose units carry the signal at about 200 nA and must stay small to keep the mirror's pole well above the 10 MHz crossover with Rs = 10 kohm. Top units of 0.42/0.8 um gave 8.5 mV sigma, and the 0.84/1.2 um units of the design give 5.2 mV with the input margin at 60.8 degrees. Units of 0.84/1.6 um gave 2.6 mV, but the margin fell to 56.3 degrees. A pair large enough for 0.33 mV puts several picofarads on IN and gate-drain feedthrough into the fold, and both break the Rs = 10 kohm case. A second, integrating path with a precise slow pair would null the offset, but it moves charge on Cdl for hundreds of microseconds after every step (report "Settling at Rs = 10 kohm"). The systematic offset runs from -0.94 mV (ss_cold) to 4.68 mV (fs_hot), because the top mirror's diode sets the output's resting level and follows the pfet_01v8_lvt threshold, while the common-gate gate follows the nfet_01v8 one. Through Rct = 1 Mohm, 3 sigma of 5.2 mV and the systematic part are several times the 1 nA that the plan's offset-current budget allows for the buffer.

## Bias spread

With `signoff sim signoff/channel.toml BENCH --corner C --schematic --at ibias=...` at commit 295aabd:

| case | result |
|---|---|
| `inbuf_dc`, ss_cold, IBIAS 15 nA | INL share 0.045 LSB, IB 235.9 nA, `ib_match` 0.140 %, supply 1.46 uA |
| `inbuf_dc`, ff_hot, IBIAS 29.7 nA | INL share 0.0053 LSB, IB 501.6 nA, `ib_match` 0.183 %, supply 3.10 uA |
| `settling`, ss_cold, IBIAS 15 nA | 0.098 LSB at Rs = 275 ohm, 14.05 LSB at Rs = 10 kohm |
| `loop`, state 0, Cdl 100 pF, Rct 10 Mohm, ff_hot, IBIAS 29.7 nA | input margin 48.5 degrees with Rs = 10 kohm, 70.3 with Rs = 275 ohm |
| the same at sf_cold, IBIAS 15 nA and 29.7 nA | 70.9 and 42.5 degrees with Rs = 10 kohm, 65.6 and 71.4 with Rs = 275 ohm |

The input margin fails at the top of the bias spread. With Rs = 10 kohm the loop's crossover scales with both the amplifier's gain-bandwidth and the common-gate gm, so with the square of the bias, while the amplifier's second poles scale with it once. The CI benches hold IBIAS at 20 nA until the shared bias exists, so the rows pass, and this case stands on the pending list.

## Supply budget

At tt the block draws 2.00 uA against the plan's 1.8 uA (1.2 uA for the buffer amplifier and its bias, 0.6 uA for IB and its twin). About 1.34 uA goes to the folded-cascode amplifier and its bias strings, and 0.66 uA to IB, its twin and P0. At ff_hot with IBIAS at 29.7 nA the block draws 3.10 uA against 2.66 uA (1.8 uA times 1.48). With the plan's other budgets unchanged, the channel would come to 5.0 uA nominal and 7.5 uA at ff_hot, still under the 8 uA of `supply_current`.

## Run times

On the 8-core machine, `signoff run signoff/channel.toml` took 6 minutes of wall time on 7 cores at commit 295aabd, 354 s of it in the spec check. One loop point (three electrode currents, four AC sweeps) takes about 7 s of one core, so the 240 points of the five CI corners take about 28 minutes of one core. Every AC sweep solves the operating point again, and that solution falls back on gmin stepping, which costs most of the time. Without the `itl1=1000` option of the amplifier-only bench, every corner and state now converges.

`.ci/run` on a fresh clone of main at commit fa0e505, with an empty environment and limited to two cores (`taskset -c 0,1`), ended with status 0 after 26 minutes 12 seconds. Its primitive and table sign-offs ended `SIGNOFF PASS`, and the channel ended `SIGNOFF OPEN`.
