# Attempt 2 at the buffer's offset: a wide-swing cascoded top mirror

The top mirror's units (kit lvt devices, 0.84/1.2 um a side) are gated from X and cascoded by lvt devices of 1.68/1.2 um gated from VB, which a long lvt diode (0.42/8 um) sets with the current of one fold sink copy. Both mirror devices then see nearly the same drain voltage whatever GATE does, which removes the systematic part where it came from. Netlist: `runs/inbuf_offset/attempt2_inbuf.spice`; run by `sh runs/inbuf_offset/attempt.sh attempt2`, on the schematic, at commit 4734531 with these files added.

| figure | as built | attempt 2 |
|---|---|---|
| IN - VWE at tt, ss_cold, ff_hot, sf_cold, fs_hot (mV) | 1.03, -1.62, 4.67, -1.26, 5.43 | 0.01, -0.16, 0.68, -0.13, 1.57 |
| sigma over 40 samples at tt (mV) | 4.95 | 5.86 |
| least input margin, loop bench, 240 points (deg) | 51.6 | 20.6 (sf_cold, Rs 275 ohm, state 1) |
| least input margin at Rs = 275 ohm and at 10 kohm (deg) | 82.6, 51.6 | 20.6, 39.2 |
| settling at Rs = 275 ohm (LSB) | 0.172 | 0.0002 |
| settling at Rs = 10 kohm (LSB) | 12.66 | 1.67 |
| supply of the block at tt (uA) | 2.27 | 2.39 |

The systematic part meets 0.3 mV at tt and the cold corners, but at 70 C the lvt mirror's VSG is only 0.36 to 0.39 V, too little for a mirror and a cascode in saturation on the diode side, and 0.68 and 1.57 mV remain. The random part is unchanged (the mirror devices are as small), and the cascodes' source nodes add a pole that takes the input margin to 20.6 degrees. Not taken into the block.
