# Settling at Rs = 10 kohm

The row `settling_rs10k` (at most 0.5 LSB) is out of reach. At Rs = 10 kohm the charge that a full-scale step parks on Cdl = 10 nF can only leave through Rs, with a time constant of at least Rs Cdl = 100 us, so the frame that starts 200 us after the step still carries most of it. The buffer as built reaches 7.12 to 9.12 LSB over the CI corners (`signoff run signoff/channel.toml` at commit 295aabd, schematic). Three attempts at the row were recorded, each with `sh runs/settling_rs10k/run.sh CORNER TEMP BUFFER NETLIST NAME=VALUE...` at commit 295aabd. The script runs `runs/settling_rs10k/trial.sp`, which is the settling bench plus the input loop's probe at -50 nA, on a variant netlist with the kit's combined models.

| attempt | variant | settling at Rs = 10 kohm, Cdl = 10 nF | input margin in the case it breaks | settling at Rs = 275 ohm, Cdl = 10 nF |
|---|---|---|---|---|
| built design | `blocks/inbuf/inbuf.spice` | 7.93 LSB at tt, 9.12 LSB at fs_hot | at least 60.8 degrees over all 48 points | 0.020 LSB |
| 1 | `inbuf_two_path.spice`, rf=460k mtail2=1 ltrim=4 | 0.10 LSB at tt, 0.12 LSB at fs 70 C | 2.2 degrees at tt and -0.2 degrees at fs 70 C, Rs = 275 ohm and Cdl = 10 nF | 63 LSB at tt, 92 LSB at fs 70 C |
| 2 | the same with ltrim=20, a five times slower path | 0.75 LSB at tt, 0.83 LSB at fs 70 C | 38 degrees at tt and 32 degrees at fs 70 C, Rs = 275 ohm and Cdl = 10 nF | 12.6 LSB at tt, 25 LSB at fs 70 C |
| 3 | `inbuf_high_gain.spice`, top mirror units 2.4 um long | 2.33 LSB at tt, 2.70 LSB at fs 70 C | 30 to 31 degrees at tt, ss -10 C and fs 70 C, Rs = 275 ohm and Cdl = 100 pF | not run |

Attempts 1 and 2 add a second, integrating path: a slow pfet_01v8 pair behind 460 kohm compares SENSE with VWE and drives the gate of a trim sink at the right fold node, in place of two of the five right sinks. A path fast enough to pull the parked charge off Cdl puts a second pole in the loop near the crossover at Cdl = 10 nF and Rs = 275 ohm. A slower path keeps more margin, but it then corrects the small error that the common-gate device's gate-source voltage leaves at IN over hundreds of microseconds, and that correction moves charge on Cdl into the next frames, which breaks the row `settling`. Attempt 3 raises the gain of the single path, which moves the crossover at Cdl = 100 pF and Rs = 275 ohm above the amplifier's pole.

A full-scale step at Rs = 10 kohm settles within 0.5 LSB in the third frame after it. The frames that start 200, 400 and 600 us after the step are off by 7.93, 1.43 and 0.26 LSB at tt, 9.12, 1.70 and 0.32 LSB at fs 70 C and 8.53, 1.57 and 0.29 LSB at ff 70 C (`STOP=2.3m FRAMES=5 sh runs/settling_rs10k/run.sh CORNER TEMP inbuf blocks/inbuf/inbuf.spice rs=10k back=10m`, commit 295aabd).
