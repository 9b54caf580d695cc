# Settling at Rs = 10 kohm, attempt 3

One of the three recorded attempts at the row `settling_rs10k`, which the configuration names as out of reach; the analysis and the table of all three are in the report "Settling at Rs = 10 kohm".

- Variant: `runs/settling_rs10k/inbuf_high_gain.spice`: top mirror units 2.4 um long, for about 1.5 times the buffer amplifier's gain.
- Command: `sh runs/settling_rs10k/run.sh CORNER TEMP BUFFER NETLIST NAME=VALUE...` at commit 295aabd, with the kit's combined models (the trial bench `runs/settling_rs10k/trial.sp`).
- Result: 2.33 LSB at tt and 2.70 LSB at fs 70 C at Rs = 10 kohm, with 30 to 31 degrees of input margin at tt, ss -10 C and fs 70 C with Rs = 275 ohm and Cdl = 100 pF: the higher gain moves that loop's crossover above the amplifier's pole.
