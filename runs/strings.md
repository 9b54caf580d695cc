# String mirrors

A string mirror draws each matched device as a string of single-gate columns joined in series on metal, with the columns of two or three groups interleaved in one row so that every group's centroid lies at the row's centre. The reference rows are sized for the reference mirrors and the IB source with its twin, whose devices must match to about 0.07 % each. Unless a row says otherwise, the figures below are from `signoff run signoff/primitives.toml` at commit 792f750 on four cores, which ended `SIGNOFF PASS` in 3 minutes 13 seconds. Sign-off simulates the benches on the extracted layout.

## Cells

| cell | device | fingers | gates a string | columns | extracted MOS | area (um2) | farthest diffusion (um) |
|---|---|---|---|---|---|---|---|
| `string_n1to1` | nfet_01v8 2/20 um | 2:2 | 40 | 160 and 2 dummies | 162 | 11840 | 13.585 |
| `string_p1to1to1` | pfet_01v8 8/20 um | 1:1:1 | 33 | 99 and 2 dummies | 101 | 23679 | 13.085 |
| `sweep_string_n3` | nfet_01v8 1/2 um | 1:1:1 | 3 | 9 and 2 dummies | 11 | 177.97 | 4.085 |
| `sweep_string_plvt` | pfet_01v8_lvt 0.845/3.005 um | 1:2 | 5 | 15 and 2 dummies | 17 | 276.69 | 4.585 |
| `sweep_string_single` | nfet_01v8 0.42/0.15 um | 2:2 | 1 | 4 and 2 dummies | 6 | 44.03 | 2.085 |
| `sweep_string_p_long` | pfet_01v8 0.55/20.195 um | 2:1 | 2 | 6 and 2 dummies | 8 | 318.87 | 5.285 |

The extracted MOS are counted in the netlists that sign-off extracts (`build/signoff/primitives-ci/netlists`). Every cell passed drc, lvs, pex, lef and rebuilt, and `make check-layout` passed the centroid, row-end and ring checks on each. The farthest diffusion point is the one that the reader computes, against the latch-up reach of 14.915 um. It is set by the height of the row and its tracks, because the ring runs close along the long sides. Nine strings of 40 gates of 20 um would need more link tracks and are refused at 16.085 um.

## Ratio and matching

Each output is held at the voltage of IN. The ratio rows (at most 0.1 %) were met at every CI corner on the extracted layout, with the largest error 1.8e-8 % for `string_n1to1` and 2.1e-7 % for `string_p1to1to1`, both at the solver's precision. Over 40 mismatch samples at tt the ratio spread was:

| row | sigma |
|---|---|
| `string_n1to1_ratio_sigma` | 0.0977 % |
| `string_p1to1to1_out1_ratio_sigma` | 0.0986 % |
| `string_p1to1to1_out2_ratio_sigma` | 0.0739 % |

A ratio compares two devices, so a device error of 0.067 % (nfet 4/800 um) or 0.065 % (pfet 8/660 um), the plan's measured figures, gives 0.095 % and 0.092 %. A sigma from 40 samples is uncertain by about 11 %. The first two figures agree with that, and the third is 20 % under the expected value, about 1.8 times that uncertainty.

`sh runs/strings_headroom.sh` at commit 792f750 gives the diode voltage of each string at its design current, its gm/ID from a 1 % step of that current, and the change of the output current when the output drain sits 0.4 V from the rail instead of at the diode voltage. The schematic netlists are used.

| corner | nfet VGS (V) | nfet gm/ID (1/V) | nfet output at 0.4 V | pfet VSG (V) | pfet gm/ID (1/V) | pfet output at 1.4 V |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.732 | 9.46 | -0.114 % | 1.261 | 7.89 | -0.274 % |
| ss, -10 C | 0.761 | 10.29 | -0.131 % | 1.317 | 8.52 | -0.301 % |
| ff, 70 C | 0.702 | 8.65 | -0.101 % | 1.196 | 7.29 | -0.247 % |
| sf, -10 C | 0.712 | 10.43 | -0.114 % | 1.344 | 8.52 | -0.310 % |
| fs, 70 C | 0.751 | 8.54 | -0.116 % | 1.169 | 7.30 | -0.239 % |

The gm/ID at tt agrees with the plan's 9.7 (nfet) and 7.9 (pfet). A drain 0.33 V (nfet) or 0.86 V (pfet) away from the diode voltage moves the output by a few tenths of a percent, so both devices are saturated at the cascode drains that the plan gives. In the low-voltage cascode mirrors of the references both drains of a pair sit at the same voltage, and this term then cancels.

## Finger width

The fault `iref_minus_finger` of the plan removes one finger of the Iref- output, so N1 is drawn in two parallel fingers. `sh runs/strings_width.sh` at commit 792f750 compares one string of 40 gates of 4/20 um with two parallel strings of 40 gates of 2/20 um at 20 nA and 27 C, and a pfet string of 33 gates of 8/20 um with two of 4/20 um, with kit devices only.

| corner | nfet, two 2 um strings against one 4 um string | nfet, the same string | pfet, two 4 um strings against one 8 um string |
|---|---|---|---|
| tt | -7.40 % | -1.8e-8 % | +10.55 % |
| ss | -9.42 % | 5.1e-8 % | +9.86 % |
| ff | -5.38 % | 1.7e-8 % | +11.24 % |
| sf | -5.90 % | -1.8e-8 % | +9.68 % |
| fs | -8.89 % | 1.7e-8 % | +11.43 % |

Fingers of one mirror must therefore have the width of the input's fingers, and `string_n1to1` draws N0 in two fingers as well. That doubles its gate count. The two reference string mirrors hold 259 active gates and 4 dummies, against the 150 MOS that the plan's device budget gives the reference strings.

## Bench time

`sh runs/strings_bench.sh` at commit 792f750 runs the operating point of both reference string mirrors at tt in 9.6 s on the schematic netlists and 9.7 s on the extracted ones. Reading the kit's library takes 3.2 s of that on its own. In sign-off each corner and each mismatch sample of the deck `sizes_strings` took about a second.

The string mirrors were first placed in the same deck as the other cells of their table. With mismatch drawn, every point of the quads' 401-point DC sweep then fell back to gmin stepping, and a sample of the reference table took 66 to 174 s in place of 8 s. The spec check of the primitive sign-off took 1344 s on four cores (commit 4a8c131). In trials of that sample's deck with a 41-point sweep, the deck without `string_n1to1` converged at every point, the deck without `string_p1to1to1` fell back at 3 points, and each string mirror alone, or both without the other cells, converged at every point. The cause was not found. The build now writes the string mirrors of a table into a deck of their own (`NAME_strings.sp`), and the spec check took 178 s.

## Faults

`tests/faults/string_column_swapped.patch` trades the first column of group A with the first column of group C in every three-group string mirror. `sh tests/faults/clean_copy.sh tests/faults/string_column_swapped.patch` at commit 4a8c131 built the patched copy, and its drc and lvs passed for all 46 cells. `make check-layout` on the copy failed `string_p1to1to1` with IN and OUT2 1042.42 nm apart in x and `sweep_string_n3` with 2133.33 nm. By hand, each of the two groups moves by two column pitches over its 33 columns (2 x 8600 / 33 = 521.2 nm) or 3 columns (2 x 1600 / 3 = 1066.7 nm), in opposite directions. The fault is listed in `signoff/primitives.toml`, and sign-off caught it.
