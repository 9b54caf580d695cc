# Input buffer offset

The input buffer's offset (IN against VWE at zero electrode current, Rct = 1 Mohm on IN) is the largest open figure of the buffer. This report measures its two parts on the built buffer, finds where they come from, computes what the offset current at three sigma does to the frame and the integrator's swing, and records trials of the top mirror on the schematic. None of the trials is in the block, and the three attempts that the offset rows need are recorded on the schematic. The parent commit is 4734531.

## The buffer as built

`signoff sim signoff/channel.toml inbuf_dc` (extracted) and the same with `--schematic --samples 40`:

| corner | IN - VWE (mV) | X (V) | GATE (V) | X - GATE (V) | IB against its twin (%) |
|---|---|---|---|---|---|
| tt | 1.028 | 1.3245 | 1.2456 | 0.079 | 0.145 |
| ss_cold | -1.618 | 1.1652 | 1.2951 | -0.130 | 0.168 |
| ff_hot | 4.672 | 1.4913 | 1.1935 | 0.298 | 0.127 |
| sf_cold | -1.264 | 1.1129 | 1.2163 | -0.103 | 0.138 |
| fs_hot | 5.434 | 1.5457 | 1.2766 | 0.269 | 0.155 |

Over 40 samples at tt the sigma is 7.21 mV on the extraction and 4.95 mV on the schematic (0.081 % and 0.086 % for IB against its twin). The new row `inbuf_offset_systematic` (at most 0.3 mV either sign at every CI corner) misses by 5.43 mV at fs_hot, and `inbuf_offset` (0.33 mV sigma) by 7.21 mV.

The systematic part follows X - GATE, the difference of the top mirror's two drain voltages: X is VDD less the lvt diode's VSG, GATE is VWE plus the common-gate device's VGS, and the two move apart by 0.43 V over the corners. With the top mirror replaced by an exact copy of its diode current (a study element, `runs/inbuf_offset/ideal.spice`), IN - VWE is within 0.014 mV at every corner and the sigma falls to 1.67 mV. So the top mirror carries nearly all of the systematic part and about 4.7 mV of the 4.95 mV sigma, and the pair, the fold sinks and the cascodes about 1.7 mV.

## The frame and the swing at three sigma

The offset current at three sigma is taken as |IN - VWE| / Rct plus |IB - twin| at the corner, plus three times the root sum of squares of the two sigmas (7.21 mV over 1 Mohm and 0.081 % of IB), with the sigmas of tt: 23.84 nA at ss_cold (1.62 + 0.57 + 21.65) and 26.72 nA at ff_hot (4.67 + 0.41 + 21.64). `tclsh scripts/design_point.tcl` with `ios` set to each (the input otherwise `scripts/design_point.in`):

| corner | offset current (nA) | t2 at full scale (us) | frame margin (us), simulator | with the continuous card's tc1 | integrator swing at the low Cf (V) |
|---|---|---|---|---|---|
| ss_cold | 23.84 | 193.70 | -39.70 | -59.15 | 0.661 |
| ff_hot | 26.72 | 114.07 | 39.93 | 50.69 | 0.687 |

The amplifier is held saturated at VAGND - 0.47 V and VAGND + 0.47 V by the op bench (`opamp_headroom`), so a swing of 0.66 V leaves -0.19 V. Both margins are negative at ss_cold, and the pending list carries `design:frame_three_sigma` until a design with a smaller offset brings them to zero or above.

## Trials of the top mirror on the schematic

`sh runs/inbuf_offset/run.sh VARIANT` runs IN - VWE at every run folder of `signoff sim signoff/channel.toml inbuf_dc --schematic --samples 40` with the line of the top mirror replaced by `runs/inbuf_offset/VARIANT.spice`. The trials use the kit's devices and, for degeneration, ideal resistors, so they are studies of a direction and not yet designs of the block (the library has no mirror with separate sources and no lvt cascode cell).

| variant | tt | ss_cold | ff_hot | sf_cold | fs_hot | sigma, 40 samples |
|---|---|---|---|---|---|---|
| base (as built) | 1.028 | -1.618 | 4.672 | -1.264 | 5.434 | 4.95 |
| ideal (exact copy) | 0.003 | -0.006 | 0.014 | -0.006 | 0.011 | 1.67 |
| cascode_bias (wide-swing cascode, own bias) | 0.010 | -0.162 | 0.683 | -0.126 | 1.565 | 5.86 |
| cascode_self (wide-swing cascode, 470 kohm self-bias) | 0.086 | -0.244 | 1.015 | -0.186 | 1.989 | 5.78 |
| degen_250k (250 kohm in each side's sources) | -0.195 | -1.221 | 1.241 | -1.032 | 1.380 | 2.84 |
| degen_500k (500 kohm) | -0.559 | -1.185 | 0.295 | -1.008 | 0.211 | 2.20 |

All figures in mV. The cascodes remove the drain difference at tt and the cold corners, but at 70 C the lvt mirror's VSG falls to 0.36 to 0.39 V, which leaves too little for a mirror and a cascode in saturation on the diode side, and 0.7 to 2.0 mV remain. Degeneration halves the sigma at 500 kohm, but its drop (160 mV) shifts X down at the cold corners, where about -1.2 mV remain. With the pair, the sinks and the cascodes at about 1.7 mV sigma, no change of the top mirror alone reaches 0.33 mV, which agrees with the plan: the route left is a trim acquired at power-up and held. The trials also showed that `inbuf_dc`'s operating points fail in some samples of a degenerated variant (ngspice's dynamic gmin stepping ran into an overflow in a model expression), so that bench needs the loop bench's start before it can judge such a variant.

## Attempts

The three attempts are recorded with the figures of a block (offset sigma over 40 samples, the systematic part at the CI corners, the least input margin of the loop bench, the settling at Rs = 275 ohm and the supply), on the schematic:

| attempt | record | systematic (mV) | sigma (mV) | least input margin (deg) | settling at 275 ohm (LSB) |
|---|---|---|---|---|---|
| as built | this report | -1.62 to 5.43 | 4.95 | 51.6 | 0.172 |
| 1, degenerated top mirror | `runs/inbuf_offset/attempt1.md` | -1.23 to 0.30 | 2.06 | 40.5 | 0.0003 |
| 2, wide-swing cascoded top mirror | `runs/inbuf_offset/attempt2.md` | -0.16 to 1.57 | 5.86 | 20.6 | 0.0002 |
| 3, trim acquired at power-up and held | `runs/inbuf_offset/attempt3.md` | -0.054 to 0.213 acquired | 0.301 acquired | 47.4 (72 points unsolved) | 1.36 to 1.90 |

None goes into the block. Attempt 3 meets both offset rows in the acquired state, which makes the trim the route to take further, but its acquisition latches from power-up, its hold droops by about 23 mV a second at tt, and its operating points do not solve at many points. Attempts 1 and 2 raise the buffer's gain enough to cut the settling at Rs = 10 kohm from 12.66 LSB to 5.9 and 1.7 LSB on the schematic, which bears on the out-of-reach row `settling_rs10k`.

## What is not done

The trim's preset and clamp, a hold without the droop, the row `inbuf_trim_startup`, a library cell for the precise amplifier and the trim, and the layout of any of it are not made. The rows `inbuf_offset` and `inbuf_offset_systematic` and the study item `design:frame_three_sigma` stay on the pending list with the built buffer's figures, because a row is judged on the block's extraction.
