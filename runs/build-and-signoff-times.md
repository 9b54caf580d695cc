# Build and sign-off times

Wall times of one fresh clone of commit 72f5fc6, with an empty HOME and a copy of the shared lock beside the clone. The same commands were run once with all 8 cores of the machine and once under `taskset -c 0,1`, which stands in for a 2-core CI machine.

| command | 8 cores | 2 cores |
|---|---|---|
| `make` | 2.0 s | 1.2 s |
| `make test` (51 passed, 0 failed) | 8.4 s | 7.2 s |
| `signoff run signoff/primitives.toml` (SIGNOFF OPEN) | 10.5 s | 25.0 s |
| `signoff run signoff/channel.toml` (SIGNOFF OPEN) | 0.8 s | 0.8 s |

The 8-core `make` ran first in the clone and the 2-core one after `rm -rf build`, so the second had the files in the page cache. The primitives run holds DRC, LVS, extraction and LEF of six mirrors and the mirror bench at five corners with 40 mismatch samples for each of the two sigma rows. The channel run has no cell yet and only reports its open rows.

## Mirror rows

The same primitives run gave every mirror_* row met at every CI corner after extraction. The stretch rows printed 1.77 % sigma for the output of mirror_n1to4 and 1.66 % for mirror_p1to4, 40 samples at tt.
