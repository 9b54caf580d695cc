# Layout checks of the built cells

`make clean` and then `make check-layout` were run once on commit 0da856a, which builds every cell of `primitives/sizes.tbl` and runs `checks/layout.py` on it. The command ended with status 0. The offsets are those of the two groups of each mirror, or of the single device against all units of its cell.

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

Every ring had tap contacts on all four sides. The group centroids of the mirrors lie at y = 8280 nm, the mean of the lower channel edges of the four stacked gates, and at x = 4000 nm (1:1), 4800 nm (1:4) and 13600 nm (3:5).

## Fault

`signoff run signoff/primitives.toml --only faults` on the same commit passed its one item, `ring_segment_deleted`: with `tests/faults/ring_segment_deleted.patch` applied, `make check-layout` exited with status 2 and printed `tap is not one closed loop`. In a copy of commit 904e330 with the same patch applied by hand, `make` built all eight cells and `make check-layout` printed `tap is not one closed loop: 1 piece, 0 holes` for each of them, while their centroid and row-end checks passed.
