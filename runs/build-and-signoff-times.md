# Build and sign-off times

Wall times of one fresh clone of commit 4dc356e, with an empty HOME and a read-only copy of the shared lock beside the clone. Every command was run once on all 8 cores of the machine and once under `taskset -c 0,1`, which stands in for a 2-core CI machine. `build/` was removed before each `make`.

| command | 8 cores | 2 cores |
|---|---|---|
| `make` | 1.9 s | 1.8 s |
| `make test` (55 passed, 0 failed) | 7.1 s | 6.8 s |
| `signoff run signoff/primitives.toml` (SIGNOFF OPEN) | 8.4 s | 23.7 s |
| `signoff run signoff/channel.toml` (SIGNOFF OPEN) | 0.6 s | 0.7 s |
| `bash .ci/run` whole, with CI=true | | 33.5 s |

The primitives run holds DRC, LVS, extraction and LEF of the six mirrors and the two single-device cells, and the mirror bench at five corners with 40 mismatch samples for each of the two sigma rows. The channel run has no cell yet and only reports its open rows.

## Mirror rows

The same primitives run met every mirror_* row at every CI corner after extraction. The stretch rows printed 1.77 % sigma for the output of mirror_n1to4 and 1.66 % for mirror_p1to4, 40 samples at tt.

The worst mirror error printed was 9e-9 % (mirror_n3to5 at ss_cold). With both drains held at the diode voltage and every unit drawn alike, the simulated systematic error is at the solver's precision. Gradients, well proximity and stress across the row are not in the kit's simulation models, so this figure says nothing of them. Those effects are what the common-centroid placement and the dummy ends are there to cancel.
