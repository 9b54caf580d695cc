# Settling at Rs = 10 kohm, attempt 1

One of the three recorded attempts at the row `settling_rs10k`, which the configuration names as out of reach; the analysis and the table of all three are in the report "Settling at Rs = 10 kohm".

- Variant: `runs/settling_rs10k/inbuf_two_path.spice` with rf=460k mtail2=1 ltrim=4: a second, integrating path (a slow pfet_01v8 pair behind 460 kohm comparing SENSE with VWE) drives the gate of a trim sink at the right fold node, in place of two of the five right sinks.
- Command: `sh runs/settling_rs10k/run.sh CORNER TEMP BUFFER NETLIST NAME=VALUE...` at commit 295aabd, with the kit's combined models (the trial bench `runs/settling_rs10k/trial.sp`).
- Result: 0.10 LSB at tt and 0.12 LSB at fs 70 C at Rs = 10 kohm, Cdl = 10 nF, but an input margin of 2.2 degrees at tt and -0.2 degrees at fs 70 C with Rs = 275 ohm and Cdl = 10 nF, and 63 LSB at tt and 92 LSB at fs 70 C of settling there: a path fast enough to pull the parked charge off Cdl puts a second pole near that loop's crossover.
