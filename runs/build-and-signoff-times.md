# Build and sign-off times

Wall times of one fresh clone of commit ad8cff4 under `taskset -c 0,1`, which stands in for a 2-core CI machine, with an empty HOME, an environment cleared by `env -i` but for PATH, and a read-only copy of the shared lock beside the clone. Each command was run once, in the order of the table, and `.ci/run` last on a clone whose `build/` had been removed.

| command | 2 cores | result |
|---|---|---|
| `make` | 1.6 s | 13 cells built |
| `make test` | 28.3 s | 110 passed, 0 failed |
| `make check-layout` | 0.3 s | every check passed or had nothing to judge |
| `sh tests/faults/clean_copy.sh tests/faults/quad_off_centroid.patch` | 7.6 s | drc and lvs passed on the patched copy |
| `signoff run signoff/primitives.toml` | 34.5 s | SIGNOFF PASS |
| `signoff run signoff/channel.toml` | 0.5 s | SIGNOFF OPEN |
| `CI=true bash .ci/run` whole | 74.0 s | exit 0 |

The primitives run holds DRC, LVS, extraction and LEF of the 13 cells, the `mirrors`, `quad` and `mimarrays` benches at the five CI corners, 40 mismatch samples for each of the three sigma rows, and the two layout faults. The channel run has no cell yet and only reports its open rows.

## Figures of the primitives run

Every row was met at every CI corner after extraction. The worst mirror error was 9e-9 % and the worst quad offset 9.5e-10 mV. With both sides drawn alike and the drains held equal these are at the solver's precision, because gradients, well proximity and stress across a row are not in the kit's simulation models. The common-centroid placement, the dummy ends and the layout checks guard against those effects.

| row | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `mim_ratio` (%) | 0.131 | 0.116 | 0.150 | 0.131 | 0.131 |

| stretch row | 40 samples at tt |
|---|---|
| `mirror_n1to4_sigma` | 1.77 % |
| `mirror_p1to4_sigma` | 1.66 % |
| `quad_sigma` (quad_plvt, 10/2 um units, 400 nA a side) | 1.55 mV |

On the same clone, `signoff sim signoff/primitives.toml mimarrays --corner C` gave C(mim_4x4) = 5.010 pF at tt, 5.665 pF at ss_cold (cap high) and 4.397 pF at ff_hot (cap low) on the extracted netlists, and `signoff sim signoff/primitives.toml quad --corner C` gave an offset sigma in 40 samples of 1.05 mV for quad_p at tt and sf_cold, and 1.55 mV (tt) and 1.56 mV (sf_cold) for quad_plvt.
