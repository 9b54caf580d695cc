# Settling at Rs = 10 kohm, attempt 2

One of the three recorded attempts at the row `settling_rs10k`, which the configuration names as out of reach; the analysis and the table of all three are in the report "Settling at Rs = 10 kohm".

- Variant: `runs/settling_rs10k/inbuf_two_path.spice` with rf=460k mtail2=1 ltrim=20, the path of attempt 1 five times slower.
- Command: `sh runs/settling_rs10k/run.sh CORNER TEMP BUFFER NETLIST NAME=VALUE...` at commit 295aabd, with the kit's combined models (the trial bench `runs/settling_rs10k/trial.sp`).
- Result: 0.75 LSB at tt and 0.83 LSB at fs 70 C at Rs = 10 kohm, with 38 degrees at tt and 32 degrees at fs 70 C of input margin, but 12.6 LSB at tt and 25 LSB at fs 70 C of settling at Rs = 275 ohm, Cdl = 10 nF: the slower path corrects the error that the common-gate device's gate-source voltage leaves at IN over hundreds of microseconds, and moves charge on Cdl into the next frames.
