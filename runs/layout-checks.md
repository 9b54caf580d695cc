# Layout checks of the built cells

`make check-layout` was run on commit bd74008 after `make`. It built every cell of `primitives/sizes.tbl` and ran `checks/layout.py` on it, and it ended with status 0. The offsets are those between the two matched groups of a mirror or quad, or between the single group of a cell and all its units with the dummies.

| cell | centroid | row ends | ring | result |
|---|---|---|---|---|
| `mirror_n1to1` | pass, dx 0 nm, dy 0 nm | pass, 1 row | pass, 24 gates inside | pass |
| `mirror_n1to4` | pass, dx 0 nm, dy 0 nm | pass, 1 row | pass, 28 gates inside | pass |
| `mirror_n3to5` | pass, dx 0 nm, dy 0 nm | pass, 1 row | pass, 72 gates inside | pass |
| `mirror_p1to1` | pass, dx 0 nm, dy 0 nm | pass, 1 row | pass, 24 gates inside | pass |
| `mirror_p1to4` | pass, dx 0 nm, dy 0 nm | pass, 1 row | pass, 28 gates inside | pass |
| `mirror_p3to5` | pass, dx 0 nm, dy 0 nm | pass, 1 row | pass, 72 gates inside | pass |
| `device_n` | pass, dx 0 nm, dy 0 nm | n/a, single device | pass, 4 gates inside | pass |
| `device_p` | pass, dx 0 nm, dy 0 nm | n/a, single device | pass, 4 gates inside | pass |
| `quad_p` | pass, dx 0 nm, dy 0 nm | pass, 2 rows | pass, 12 gates inside | pass |
| `quad_plvt` | pass, dx 0 nm, dy 0 nm | pass, 2 rows | pass, 12 gates inside | pass |
| `mim_2x2` | pass, dx 0 nm, dy 0 nm | pass, 4 rows and 4 columns | n/a, no ring and no diffusion | pass |
| `mim_4x4` | pass, dx 0 nm, dy 0 nm | pass, 6 rows and 6 columns | n/a, no ring and no diffusion | pass |
| `res_xhigh` | pass, dx 0 nm, dy 0 nm | pass, 1 row | pass, 6 resistor bodies inside | pass |

Every ring had tap contacts on all four sides. The MiM arrays carry no guard ring, because they hold no diffusion.

## Faults

`signoff run signoff/primitives.toml` on the same commit passed both fault items. With `tests/faults/ring_segment_deleted.patch` applied, `make check-layout` exited with status 2 and printed `tap is not one closed loop` for every cell with a ring. With `tests/faults/quad_off_centroid.patch` applied, it printed for both quads that the DA and DB groups are 5550 nm apart in x, which is half the 11.1 um unit pitch. `sh tests/faults/clean_copy.sh tests/faults/quad_off_centroid.patch` built the patched copy and its `signoff run signoff/primitives.toml --only drc,lvs` passed drc and lvs for all cells.
