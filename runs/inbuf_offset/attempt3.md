# Attempt 3 at the buffer's offset: a trim acquired at power-up and held

The buffer as built gets a second, precise amplifier that senses IN against VWE through about 1 Mohm of `res_xhigh` on each input (four cells in series, so that its gates add no capacitance to IN), with four kit pfet_01v8 devices of 20/20 um a side on a 20 nA tail and a `string_n_ib` as its load. While TRIM is high, its output charges a hold node VH (a `mim_4x4`, about 5 pF) through an nfet switch of 0.42/0.5 um, and VH drives an aux pair (kit pfet_01v8 4/1 um, one `res_xhigh` of degeneration a side, 160 nA from two `device_p_tail`) that steers a correction current between the fold nodes FL and FR. Its other input is the precise amplifier's diode node, so that the precise amplifier's output rests near its own diode level. The acquisition loop is an integrator of about 1 kHz, and no path follows the signal once TRIM is low. TRIM is a source inside the block in this study (high in every DC solution), and a study element of 1e17 H holds VH at its acquired value in the small-signal and transient analyses of the channel's benches. Netlist: `runs/inbuf_offset/attempt3_inbuf.spice`; run by `sh runs/inbuf_offset/attempt.sh attempt3`, `sh runs/inbuf_offset/run.sh base build/signoff/var-attempt3-ci.sim.inbuf_dc/spec/inbuf_dc` (offset by source stepping, because `inbuf_dc` solves 2 of the 40 samples) and `sh runs/inbuf_offset/trim.sh tt` and `ff_hot`, on the schematic, at commit 70c07b5 with these files added.

| figure | as built | attempt 3 |
|---|---|---|
| IN - VWE acquired, at tt, ss_cold, ff_hot, sf_cold, fs_hot (mV) | 1.03, -1.62, 4.67, -1.26, 5.43 | 0.054, -0.054, 0.172, -0.036, 0.213 |
| sigma over 40 samples at tt, acquired (mV) | 4.95 | 0.301 |
| least input margin, loop bench (deg) | 51.6 | 47.4 over the 168 points that solved; 72 points did not solve |
| settling at Rs = 275 ohm (LSB) | 0.172 | 1.36 to 1.90 |
| supply of the block at tt (uA) | 2.27 | 2.29 |
| power-up from 0 V, TRIM high until 5 ms, at tt and ff_hot | | IN ends 274 and 278 mV off VWE: the acquisition latches |
| held from an acquired start, 10 ms and 1 s after TRIM falls, tt (mV) | | 0.69 and 23.2 (22.5 mV/s) |
| the same at ff_hot (mV) | | 0.89 and 27.5 (26.6 mV/s) |

In the acquired state the trim meets both rows on the schematic: 0.301 mV sigma against 0.33 and at most 0.213 mV systematic against 0.3. As built it is not a design. From power-up the acquisition loop latches with VH at 1.3 V and the precise amplifier's output at its rail, which is finding 30's case (a trim that starts anywhere in its range), so VH needs a preset and a clamp before TRIM. The hold loses about 1 pA through the off switch into 5 pF, which moves the offset by about 23 mV in a second; a switch whose leakage sees no voltage (a second switch with its middle node driven to VH) or a larger hold capacitor is needed, and the droop sets how often the trim must be refreshed between conversions. With the acquisition loop closed at DC, ngspice's source stepping does not reach the operating point at 72 of the loop bench's points (the transient fallback or an overflow), and `inbuf_dc`'s dynamic gmin stepping overflows at most samples. The settling at Rs = 275 ohm rises to 1.4 to 1.9 LSB; its cause was not found in this session (the precise amplifier's gate capacitance of about 13 pF behind 1 Mohm on IN is the first suspect). Not taken into the block.
