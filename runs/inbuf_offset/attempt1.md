# Attempt 1 at the buffer's offset: source degeneration of the top mirror

The top mirror's two lvt units a side get their sources through two `res_xhigh` cells in series (about 460 kohm at tt) from VDD, so that a threshold difference moves the current by about a fifth of what it did (the drop is 150 mV at 320 nA, against n UT of 36 mV). The units are the kit's devices, because the library's mirror ties its sources to VDD. A second variant adds a `mim_2x2` from each source node to VDD, which bypasses the resistors above about 300 kHz. Netlists: `runs/inbuf_offset/attempt1_inbuf.spice` and `attempt1_bypass_inbuf.spice`; run by `sh runs/inbuf_offset/attempt.sh attempt1` (and `attempt1_bypass`), on the schematic, at commit 4734531 with these files added.

| figure | as built | attempt 1 | with bypass |
|---|---|---|---|
| IN - VWE at tt, ss_cold, ff_hot, sf_cold, fs_hot (mV) | 1.03, -1.62, 4.67, -1.26, 5.43 | -0.65, -1.23, 0.30, -1.02, -0.07 | the same |
| sigma over 40 samples at tt (mV) | 4.95 | 2.06 (38 samples solved) | 2.28 (35 solved) |
| least input margin, loop bench, 240 points (deg) | 51.6 (sf_cold, Rs 10 kohm) | 40.5 (sf_cold, Rs 275 ohm, state 1) | 47.6 (sf_cold, Rs 275 ohm, state 3) |
| least input margin at Rs = 275 ohm and at 10 kohm (deg) | 82.6, 51.6 | 40.5, 47.3 | 47.6, 56.6 |
| settling at Rs = 275 ohm (LSB) | 0.172 (fs_hot) | 0.0003 | 0.0002 |
| settling at Rs = 10 kohm (LSB) | 12.66 | 5.94 | 5.91 |
| supply of the block at tt (uA) | 2.27 | 2.27 | 2.27 |

The sigma halves and the systematic part falls to -1.23 to 0.30 mV, but both stay far above 0.33 and 0.3 mV, and the pair, sinks and cascodes alone give about 1.7 mV sigma (report "Input buffer offset"). At Rs = 275 ohm the input loop's least margin falls from 82.6 to 40.5 degrees, because the degenerated diode's impedance puts the mirror's pole near the loop's crossover; the bypass gives back 7 degrees of it, and at Rs = 10 kohm it even gains 5 degrees. The raised output resistance raises the buffer's gain, which shortens the settling at both Rs. Some samples do not solve in `inbuf_dc` (dynamic gmin stepping overflows in a model expression), so the sigmas are over the samples that solved. Not taken into the block: the offset misses by a factor of six and the margin is lost.
