# Design point

The channel converts with Iref = 20 nA at tt and 27 C, t1 = 40 us, a 0.5 us clock and Cf = 5 pF (4.47 pF at cap low). Its full scale is 50 nA, and the offset current IOS adds at most 2.5 nA to every conversion. The figures below were printed by `make design-point` at commit 58bf12d with the sky130A kit and ngspice-45, unless a section names another command.

## Converter

| quantity | value |
|---|---|
| LSB (Iref Tclk / t1) | 250.00 pA |
| count at full scale | 200 |
| t2 at full scale ((IIN / Iref) t1) | 100.00 us |
| integrator swing at full scale | 0.4000 V |
| swing at cap low with IOS ((IIN + IOS) t1 / Cf) | 0.4698 V |
| integrator output range (VAGND minus and plus the larger swing) | 0.3302 to 1.2698 V |
| slope during t2 (Iref / Cf) | 4.000 mV/us, 2.000 mV a count |
| kT/C of Cf at 300 K | 28.78 uV rms |
| quantization noise (LSB / sqrt(12)) | 72.17 pA rms |
| noise floor | 72.17 pA rms |

The noise row is not measured yet, so the noise floor is the quantization noise alone. Once the row is measured, its input-referred figure is entered as `noise` in the input file, and the floor becomes the larger of the two.

## Ferrocene peaks

Equation (1) of "Active CMOS Sensor Array for Electrochemical Biomolecular Detection" gives the peak current of a surface-bound redox species. It is evaluated for ferrocene with n = 1, T = 298 K, a 100 um square electrode, the target coverages of section IV.D and the CODATA values of F, R and Avogadro's number. The scan rates are the 72 mV/s of section IV.B and the 60 V/s of section IV.D.

| target | coverage (cm^-2) | scan rate | peak | peak in LSB | peak over noise floor |
|---|---|---|---|---|---|
| fully complementary | 3.03e12 | 72 mV/s | 34.03 pA | 0.136 | 0.472 |
| single mismatch | 1.59e12 | 72 mV/s | 17.86 pA | 0.071 | 0.247 |
| fully complementary | 3.03e12 | 60 V/s | 28.36 nA | 113.4 | 392.9 |
| single mismatch | 1.59e12 | 60 V/s | 14.88 nA | 59.5 | 206.2 |

At 72 mV/s both peaks lie below one LSB and below the noise floor, so a single conversion does not resolve them. At 60 V/s both lie within the 50 nA full scale.

The paper's own case of section IV.D (1.8e9 cm^-2 at 60 V/s, with the roughness factor of 1.5 from section IV.B) comes out at 25.27 pA, where the paper prints about 25 pA. The script fails when this case lands more than 0.5 pA away, which is half a unit of the last figure that the paper prints.

## Temperature coefficient of res_xhigh_po

The project's tests and runs load the kit's combined library (libs.tech/combined), and the study simulates with it. In that library the segment model sky130_fd_pr__res_xhigh_po_0p35 calls the continuous model sky130_fd_pr__res_xhigh_po. Its body is a behavioural resistor, whose value depends on the voltage across it, and its temperature coefficients sit on the model resbody. The base card of libs.ref (sky130_fd_pr__res_xhigh_po__base), which only the kit's legacy library libs.tech/ngspice loads, gives its coefficients on the body instance. The script reads both cards from the kit at run time.

| card | library | tc1 (1/K) | tc2 (1/K2) | tnom | applied by ngspice |
|---|---|---|---|---|---|
| continuous | combined | -1.47e-3 - 5e-7 x rsheet (-2.47e-3 at tt, -2.62e-3 at res high, -2.32e-3 at res low) | 2.7e-6 | 25 C | no |
| base | legacy | -1.47e-3 | 2.7e-6 | not given, so ngspice's TNOM of 27 C applies | yes |

The base card carries a tnom of 30.0 only in a commented-out line. The plan's tc1 of about -2.5e-3/K (the plan, section "Reference current spread") is the continuous card at the tt sheet resistance of 2000 ohm/sq. The -1.47e-3 of the base card is the constant term of the same expression, and it belongs to the legacy library, which the project does not simulate with.

ngspice does not apply the continuous card's coefficients. The simulated segment at tt is 73.5464 kohm at -10 C and at 27 C and 73.5364 kohm at 70 C, an apparent coefficient of -1.7e-6/K against the card's -2.47e-3/K. The small step at 70 C comes from the two heads, whose resistors are not behavioural and take their own model's coefficients. The plan's statement that ngspice shows the same resistance at -10, 27 and 70 C therefore holds for the library that the project uses.

The table below was printed by `sh runs/res_xhigh_temperature.sh` at commit 58bf12d, with one segment of 0.35 x 10 um at tt in each library.

| library | -10 C | 27 C | 70 C |
|---|---|---|---|
| combined | 73.546 kohm | 73.546 kohm | 73.536 kohm |
| legacy | 61.049 kohm | 57.730 kohm | 54.403 kohm |

The legacy library does apply the base card, and its segment moves by +5.75 % at -10 C and -5.76 % at 70 C. Its segment is also 57.7 kohm at 27 C, 21.5 % below the combined library's 73.5 kohm. The rule behind both libraries comes from the same run. With tc1 = -2.5e-3/K at 70 C, a plain 1 kohm resistor with the coefficient on its model reads 892.5 ohm, a behavioural resistor with the coefficient on its model reads 1000.0 ohm, and a behavioural resistor with the coefficient on the instance reads 892.5 ohm. ngspice drops a model's temperature coefficients on a behavioural resistor and applies an instance's.

## Iref and frame margin at the corners

The bias follows I = n UT ln(K) / R, so Iref = 20 nA x (T / 300.15 K) x R(tt, 27 C) / R(corner, T). R is taken three ways. The first is the resistance that ngspice simulates. The other two apply one card's coefficients to the simulated resistance at that card's tnom, as R(T) = R(tnom) (1 + tc1 dT + tc2 dT^2), with the continuous card's tc1 evaluated at the corner's sheet resistance. t2 at full scale includes IOS, as (IIN + IOS) / Iref x t1, and the frame margin is the 200 us frame less t_rst (5 us), t1, t_d (1 us) and t2.

| corner | process | temp (C) | res and cap | R simulated (kohm) | Iref simulated (nA) | Iref, continuous card (nA) | Iref, base card (nA) |
|---|---|---|---|---|---|---|---|
| tt | tt | 27 | typical | 73.5464 | 20.000 | 20.000 | 20.000 |
| tt_cold | tt | -10 | typical | 73.5464 | 17.535 | 16.011 | 16.572 |
| tt_hot | tt | 70 | typical | 73.5364 | 22.868 | 25.441 | 24.279 |
| ss_cold | ss | -10 | high | 84.5728 | 15.248 | 13.857 | 14.411 |
| ss_hot | ss | 70 | high | 84.5615 | 19.887 | 22.293 | 21.113 |
| ff_cold | ff | -10 | low | 62.5200 | 20.627 | 18.926 | 19.495 |
| ff_hot | ff | 70 | low | 62.5113 | 26.902 | 29.704 | 28.561 |
| sf_cold | sf | -10 | typical | 73.5464 | 17.535 | 16.011 | 16.572 |
| sf_hot | sf | 70 | typical | 73.5364 | 22.868 | 25.441 | 24.279 |
| fs_cold | fs | -10 | typical | 73.5464 | 17.535 | 16.011 | 16.572 |
| fs_hot | fs | 70 | typical | 73.5364 | 22.868 | 25.441 | 24.279 |

| corner | t2 simulated (us) | t2, continuous card (us) | t2, base card (us) | margin simulated (us) | margin, continuous card (us) | margin, base card (us) |
|---|---|---|---|---|---|---|
| tt | 105.00 | 105.00 | 105.00 | 49.00 | 49.00 | 49.00 |
| tt_cold | 119.76 | 131.16 | 126.72 | 34.24 | 22.84 | 27.28 |
| tt_hot | 91.83 | 82.54 | 86.50 | 62.17 | 71.46 | 67.50 |
| ss_cold | 137.72 | 151.55 | 145.72 | 16.28 | 2.45 | 8.28 |
| ss_hot | 105.60 | 94.20 | 99.46 | 48.40 | 59.80 | 54.54 |
| ff_cold | 101.81 | 110.96 | 107.72 | 52.19 | 43.04 | 46.28 |
| ff_hot | 78.06 | 70.70 | 73.53 | 75.94 | 83.30 | 80.47 |
| sf_cold | 119.76 | 131.16 | 126.72 | 34.24 | 22.84 | 27.28 |
| sf_hot | 91.83 | 82.54 | 86.50 | 62.17 | 71.46 | 67.50 |
| fs_cold | 119.76 | 131.16 | 126.72 | 34.24 | 22.84 | 27.28 |
| fs_hot | 91.83 | 82.54 | 86.50 | 62.17 | 71.46 | 67.50 |

| R taken | worst frame margin | lowest Iref | highest Iref |
|---|---|---|---|
| as simulated | 16.28 us at ss_cold | 15.25 nA at ss_cold | 26.90 nA at ff_hot |
| with the continuous card | 2.45 us at ss_cold | 13.86 nA at ss_cold | 29.70 nA at ff_hot |
| with the base card | 8.28 us at ss_cold | 14.41 nA at ss_cold | 28.56 nA at ff_hot |

All three ways put the lowest Iref at ss_cold with res high and the highest at ff_hot with res low, and the CI corner set holds both, matched by process, temperature, res, cap and supply. The worst frame margin is 2.45 us at ss_cold with the continuous card, where t2 takes 151.55 us of the 154 us that the frame leaves. These figures reproduce the plan's 13.9 nA, 29.7 nA and 151 us. Because ngspice leaves the coefficient out, the simulated benches see 16.28 us at the same corner, and only the hand budget with the continuous card shows the tighter margin.
