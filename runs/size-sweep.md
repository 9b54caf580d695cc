# Primitives at other sizes

The sweep table `primitives/sweep.tbl` is built beside the reference table and signed off with it, and random size tables drawn by `scripts/size_draw.tcl` probe the tiling beyond the sweep. Every run below was made on a fresh clone of commit 3b478fa with an empty HOME, unless a row says otherwise.

## Sweep in sign-off

`signoff run signoff/primitives.toml` ended `SIGNOFF PASS`, with drc, lvs, pex, lef and rebuilt passed for all 26 cells (13 reference, 13 sweep), the 9 specification rows met and both layout faults caught. `make check-layout` passed every check of every cell or had nothing to judge. The distance is the one that the reader computes and `make` prints, from the farthest diffusion point to the nearest contact of the ring, against the latch-up limit of 14.915 um.

| cell | pattern | farthest diffusion (um) | area (um2) |
|---|---|---|---|
| `sweep_p2to3_odd` | ABBBA | 5.085 | 147.35 |
| `sweep_device_p_odd` | A | 1.585 | 34.19 |
| `sweep_n1to1_min` | ABBA | 1.590 | 44.03 |
| `sweep_device_p_min` | A | 1.070 | 16.47 |
| `sweep_plvt1to4_min` | BBABB | 1.690 | 52.73 |
| `sweep_n1to8` | BBBBABBBB | 3.085 | 214.34 |
| `sweep_n2to3_long` | ABBBA | 14.585 | 1045.5 |
| `sweep_quad_n_odd` | BAAB/ABBA | 2.635 | 158.18 |
| `sweep_mim_min` | 2x2 | no diffusion | 101.76 |
| `sweep_mim_odd` | 3x1 | no diffusion | 462.2 |
| `sweep_res_min` | 1 segment | no diffusion | 34.17 |
| `sweep_res_wide` | 3 segments | no diffusion | 142.32 |
| `sweep_res_psdm` | 2 segments | no diffusion | 240.48 |

`sweep_n2to3_long` was later shortened from L = 25.5 um to 20.2 um, because no model bin of nfet_01v8 reaches past 20.2 um and the longer row could not be simulated, and then to 20.195 um, because ngspice under ngbehavior=hsa, as sign-off runs it, holds no size on the outermost lmax. Its figures above belong to the first size (report "MOS model limits").

## Random draws

Each draw was run as `tclsh scripts/size_draw.tcl COUNT SEED > d.tbl`, `make SIZES=d.tbl`, then `signoff run` of a scratch configuration that lists the drawn cells with `--only drc,lvs,pex,lef`, and `make check-layout SIZES=d.tbl`. The scratch configuration was not committed. Rows that the reader refused were left out by the script, and each was refused for the latch-up reach.

| count | seed | refused | built | drc, lvs, pex, lef | layout checks |
|---|---|---|---|---|---|
| 40 | 7 | 0 | 40 | all passed | all passed |
| 60 | 1230559402 | 1 | 59 | all passed | all passed |
| 100 | 11 | 1 | 99 | all passed | all passed |
| 100 | 12 | 2 | 98 | all passed | all passed |

The draw of 60 rows with seed 1230559402, made on a clone of 685822f with the draw script of 3b478fa, failed drc on one cell: `res_28` (two res_xhigh_po segments of 5.73 x 1.625 um) broke the KLayout deck's psdm.1 in 33 places. The PSDM of the resistor heads reaches 110 nm past them and the PSDM of the ring 125 nm inside it, so the 600 nm ring margin of that commit left a gap of 365 nm plus whatever the ring gained in rounding up to whole pieces. For `res_28` the gap was 375 nm, under the 380 nm of psdm.1, while Magic's own deck passed the cell. The margin is now 620 nm, which keeps the gap at 385 nm or more, and the row stands in the sweep as `sweep_res_psdm`.

## Latch-up reach

The reader holds every diffusion point within 14.915 um of a tap contact, the reach to which Magic's full deck grows the contacts for LU.2 and LU.3. The test "build: magic flags the long-gate row and passes one that the reader also refuses" draws two rows past that limit without the reader: Magic's full deck flags the 1:8 mirror of W/L = 4/8 um in stacks of four (18.585 um) with LU.2, and passes a 2:3 mirror of W/L = 4/30 um (17.085 um). Magic's check is therefore looser than the rule in this geometry, and the reader is the check that holds the limit.

## Resistor implant in a second GDS write

In one Magic 8.3.629 session, a second `gds write` of a cell that holds a uhrpoly body leaves out the URPM layer (79/20), even when nothing else is done between the two writes. The flattened DRC check was suspected of this before, which is why the previous build ordered its steps as it did. In a scratch session, deleting the cell and its segment leaf from memory before drawing them again restored the layer, and drawing them again without deleting them did not. Each resistor now draws its segment under a name of its own after taking any earlier copy out of the session, and the test "build: resistors built one after another in a session keep their URPM implant" checks the GDS of three one-call builds in one session.

## Times

Wall times under `taskset -c 0,1`, each command run once in this order.

| command | 2 cores | result |
|---|---|---|
| `make` | 3.0 s | 26 cells built |
| `make test` | 44.2 s | 134 passed, 0 failed |
| `make check-layout` | 0.5 s | every check passed or had nothing to judge |
| `sh tests/faults/clean_copy.sh tests/faults/quad_off_centroid.patch` | 11.6 s | drc and lvs passed on the patched copy |
| `signoff run signoff/primitives.toml` | 39.7 s | SIGNOFF PASS |
| `signoff run signoff/channel.toml` | 0.5 s | SIGNOFF OPEN |
| `CI=true .ci/run` whole, on another fresh clone | 90 s | exit 0 |
