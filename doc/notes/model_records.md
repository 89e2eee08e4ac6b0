# Mismatch records on the model

The transistor records of doc/notes/mismatch_records.md stop at 300 parts, because one part of the whole macro costs tens of seconds and a tester run about four minutes. Longer records use the Verilog-A model (model/barrel_trim.va). The sigmas of the model's block figures are measured on transistors over 300 mismatch samples, parts are drawn from them, and every part is trimmed and read with the tester's arithmetic (tester/trim.tcl) by scripts/model_records.py. `make model-records` writes the record to build/model_records/.

The records below are made on commit 742af8e, with the two-halves unit sink and the array reference copy of eight mirror units. The set on the four-unit copy of commit 38c5477 and a first set on the single unit sink of commit 7af2daa are kept beside them for comparison.

## Block figures of one part

benches/records/macro_blocks.sp holds the whole macro on the schematics at code 0 and code 255 with both trim codes at 8, in two operating points. It reads the bias current and Rb in bias_gen, the current of each of the eight bits of the array, the bit currents of both trim DACs (each bit source flows either into its output or into its dump, so one operating point gives all four), and the array reference current. Rf follows from the change of out minus sum between the two codes, the half-scale source current from Rf and the code 0 output, and vos is sum minus vsum at code 0. The figures are printed in the model's units (w0 to w7, d0 to d3, h, e0 to e3, rf_rb, vos) together with the mirror ratios against the bias current. Since each bit is one instance of its 2^k units, the unit sigma is estimated from the eight bit currents: a bit of 2^k units spreads by the unit sigma over sqrt(2^k), so 2^k times each bit's squared relative deviation from the mean unit current estimates the unit variance, with seven degrees of freedom.

The macro is the deck's only instance with kit devices, so a seed draws the same mismatch as in the tester's deck, which also holds the macro alone. This was checked on ten samples (below). The bench is the entry macro_blocks of benches/design.toml, which `make model-sigmas` runs over 300 samples.

## Sigmas

Run: `signoff sim benches/design.toml macro_blocks --corner ss_m10C_1v60 --samples 300 --out build/model_records/blocks` (the command of `make model-sigmas`) on the tree of commit 0b0d72c, 2026-12-26, then `python3 scripts/model_records.py sigmas --blocks build/model_records/blocks`, whose figures scripts/model_records.py holds (commit 742af8e). The four-unit column is the same record on the tree of commit 38c5477 (2026-12-25).

| Figure | Sigma, eight-unit copy | Sigma, four-unit copy |
|---|---|---|
| unit sink current, within a part | 0.78 % | 0.78 % |
| bit weights w0 to w7, over parts | 1.24, 1.12, 0.99, 0.97, 0.97, 0.95, 0.95, 0.94 % | 1.27, 1.25, 1.17, 1.11, 1.10, 1.08, 1.07, 1.08 % |
| array current against the bias current, the units' own average left out | 0.85 % | 1.01 % |
| half-scale source at offset code 8 against the bias current | 0.79 % | 0.79 % |
| correlation of those two | 0.50 | 0.39 |
| bias current against vref / Rb (bias OTA offset) | 0.38 % | 0.38 % |
| offset trim bits e0 to e3 | 3.57, 3.01, 2.78, 2.51 % | 3.57, 3.01, 2.78, 2.51 % |
| gain trim bits d0 to d3 | 4.45, 3.67, 3.59, 3.50 % | 4.61, 4.24, 3.69, 3.70 % |
| Rf / Rb | 0.090 % | 0.089 % |
| vos | 1.30 mV | 1.43 mV |
| gain error before trim at ss_m10C_1v60 | 0.945 % | 1.08 % |

The array current against the bias current narrowed by less than the square-root law for the PMOS copy alone predicts (0.81 %), because the reference sink copies and the cascodes add their own share.

The first record, on the single unit sink of commit 7af2daa (run folder /work/runs/records/macro_blocks of that session, not committed), gave the figures below. The trim-step rows come from trim_offset_dc and trim_gain_dc over 300 samples (`signoff sim benches/design.toml BENCH --corner ss_m10C_1v60 --samples 300`), and the last three rows from make records on the tree of commit d19e374, which has the same single-sink netlists.

| Figure | Sigma | Run |
|---|---|---|
| unit sink current, within a part | 1.74 % | macro_blocks |
| bit weights w0 to w7, over parts | 2.08, 1.57, 1.35, 1.21, 1.18, 1.13, 1.09, 1.09 % | macro_blocks |
| array current against the bias current, the units' own average left out | 1.01 % | macro_blocks |
| half-scale source at offset code 8 against the bias current | 0.79 % | macro_blocks |
| correlation of those two | 0.37 | macro_blocks |
| bias current against vref / Rb (bias OTA offset 1.91 mV) | 0.38 % | macro_blocks |
| offset trim bits e0 to e3 | 3.57, 3.01, 2.78, 2.51 % | macro_blocks |
| gain trim bits d0 to d3 | 4.61, 4.24, 3.69, 3.70 % | macro_blocks |
| Rf / Rb | 0.096 % | macro_blocks |
| vos | 1.39 mV | macro_blocks |
| offset before trim at ss_m10C_1v60 | 4.44 mV | macro_blocks |
| gain error before trim at ss_m10C_1v60 | 1.08 % | macro_blocks |
| offset trim, smallest and largest step of a part (half-units) | 0.0575 and 0.0566 (means 0.909 and 1.067, extremes 0.666 and 1.338) | trim_offset_dc |
| gain trim, smallest and largest step of a part (%) | 0.0222 and 0.0253 (means 0.360 and 0.417, extremes 0.266 and 0.515) | trim_gain_dc |
| offset before trim at the trim point | 4.23 mV | trim_reach of make records |
| gain error before trim at the trim point | 1.018 % | trim_reach of make records |
| DNL at code 128 | 0.276 LSB | array_dnl of make records |

The unit sigma of the records below is the root mean square of the spread of the 255 units in each sample, from the netlists with every unit its own instance (up to commit bbe0ced); it has not been recorded since the bits became one instance each. The bit weights scatter by the unit sigma over the square root of their unit count, together with the array and bias terms. Every sampled step of both trim DACs stays within half a nominal step of its nominal size. The trim_reach and array_dnl figures of the two-halves sink are those of the 300-sample record of commit d032451's array in doc/notes/mismatch_records.md (4.32 mV and 1.005 % before trim, DNL at code 128 0.118 LSB of sigma). With the eight-unit copy the trim_reach record gave 4.22 mV and 0.892 %.

The offset trim bits are correlated with each other (0.61 between e0 and e3), because they share the diode bank ptrim. The draws below take them as independent.

## 10,000 parts

Each part draws every unit sink from a normal distribution with the unit sigma, and each bit weight moves by the mean of its own units. The array current and the half-scale source are drawn together with their correlation, and the bias factor multiplies the array, the source and the offset trim bits alike. The trim bits, Rf / Rb and vos are drawn independently. A part keeps its deviations at every point, on top of the nominal figures that the model bench (model/run_model.tcl) prints at that point:

| Point | Use | Model bench run |
|---|---|---|
| ss, 27 C, 1.8 V | trim | build/model_records/trim_point |
| ss, -10 C, 1.6 V | transfer | build/model_records/corner |
| ss, -10 C, 1.55 V | transfer | build/model_records/low_supply |

The model bench runs in signoff/barrel_trim.toml, with the buffer and both trim DACs extracted, while the sigmas come from the schematics.

The offset code is the one whose code 0 output lies nearest 0.2 V, and the gain code the one whose span lies nearest 1.0 V, with the tester's rule for a target out of reach. Both codes are then held while all 256 codes are read at each transfer point. A deck holds 500 parts, each with its own model card, and all parts share the code pins.

Record: make model-records on the tree of commit 742af8e with the eight-unit sigmas above, 2026-12-26, seed 20261225, 10,000 parts (build/model_records/summary.md), with a trim_reach record of 300 samples running beside it. The four-unit column is make model-records on the tree of commit 38c5477 (2026-12-25) with the same seed.

| Share | Eight-unit copy | Four-unit copy |
|---|---|---|
| inside both trim reaches | 9987 (99.87 %) | 9956 (99.56 %) |
| inside the offset trim reach | 9997 (99.97 %) | 9998 (99.98 %) |
| inside the gain trim reach | 9990 (99.90 %) | 9958 (99.58 %) |
| monotonic at ss, -10 C, 1.6 V and at 1.55 V | 10000 (100 %) | 10000 (100 %) |
| largest abs(DNL) within 0.5 LSB at 1.6 V | 9998 (99.98 %) | 9998 (99.98 %) |
| largest abs(INL) within 0.5 LSB at 1.6 V | 10000 (100 %) | 10000 (100 %) |
| offset within 3 mV and gain error within 0.5 % after trim, at 1.6 V | 9993 (99.93 %) | 9978 (99.78 %) |
| the same at 1.55 V | 9991 (99.91 %) | 9976 (99.76 %) |
| in reach, monotonic, INL within 1.5 LSB, offset and gain within limits, at 1.6 V and at 1.55 V | 9987 (99.87 %) | 9956 (99.56 %) |

Eight-unit copy:

| Figure | Mean | Sigma | Min | P0.1 | P50 | P99.9 | Max |
|---|---|---|---|---|---|---|---|
| offset before trim, trim point (mV) | 0.14 | 4.65 | -17.26 | -13.45 | 0.12 | 13.73 | 16.62 |
| gain error before trim, trim point (%) | -0.040 | 0.935 | -3.910 | -2.887 | -0.034 | 2.876 | 3.276 |
| largest abs(DNL), -10 C, 1.6 V (LSB) | 0.130 | 0.063 | 0.016 | 0.021 | 0.118 | 0.434 | 0.523 |
| largest abs(INL), -10 C, 1.6 V (LSB) | 0.098 | 0.036 | 0.012 | 0.024 | 0.094 | 0.244 | 0.315 |
| offset after trim, -10 C, 1.6 V (mV) | -0.009 | 0.573 | -3.770 | -1.238 | -0.008 | 1.223 | 1.372 |
| gain error after trim, -10 C, 1.6 V (%) | -0.058 | 0.118 | -1.299 | -0.380 | -0.058 | 0.229 | 0.272 |
| largest abs(DNL), -10 C, 1.55 V (LSB) | 0.130 | 0.063 | 0.016 | 0.021 | 0.118 | 0.434 | 0.524 |
| largest abs(INL), -10 C, 1.55 V (LSB) | 0.098 | 0.036 | 0.012 | 0.024 | 0.094 | 0.245 | 0.315 |
| offset after trim, -10 C, 1.55 V (mV) | 0.029 | 0.573 | -3.762 | -1.200 | 0.033 | 1.262 | 1.410 |
| gain error after trim, -10 C, 1.55 V (%) | -0.069 | 0.118 | -1.317 | -0.389 | -0.069 | 0.218 | 0.261 |

Four-unit copy:

| Figure | Mean | Sigma | Min | P0.1 | P50 | P99.9 | Max |
|---|---|---|---|---|---|---|---|
| offset before trim, trim point (mV) | 0.14 | 4.69 | -17.76 | -13.87 | 0.13 | 13.89 | 17.00 |
| gain error before trim, trim point (%) | -0.030 | 1.088 | -4.517 | -3.280 | -0.025 | 3.331 | 3.654 |
| largest abs(DNL), -10 C, 1.6 V (LSB) | 0.130 | 0.063 | 0.016 | 0.021 | 0.118 | 0.432 | 0.522 |
| largest abs(INL), -10 C, 1.6 V (LSB) | 0.098 | 0.036 | 0.012 | 0.024 | 0.093 | 0.244 | 0.314 |
| offset after trim, -10 C, 1.6 V (mV) | -0.021 | 0.572 | -4.264 | -1.308 | -0.021 | 1.224 | 1.404 |
| gain error after trim, -10 C, 1.6 V (%) | -0.072 | 0.124 | -1.929 | -0.740 | -0.069 | 0.224 | 0.461 |
| largest abs(DNL), -10 C, 1.55 V (LSB) | 0.130 | 0.063 | 0.016 | 0.021 | 0.118 | 0.433 | 0.523 |
| largest abs(INL), -10 C, 1.55 V (LSB) | 0.098 | 0.036 | 0.012 | 0.024 | 0.093 | 0.244 | 0.315 |
| offset after trim, -10 C, 1.55 V (mV) | 0.018 | 0.572 | -4.256 | -1.262 | 0.019 | 1.279 | 1.443 |
| gain error after trim, -10 C, 1.55 V (%) | -0.084 | 0.124 | -1.950 | -0.761 | -0.082 | 0.211 | 0.457 |

The same 10,000 draws with the single sink's sigmas (make model-records on the tree of commit 7af2daa) left 2 parts non-monotonic at the carry from 127 to 128, 793 parts (7.9 %) with a DNL beyond 0.5 LSB, and 9953 parts inside both reaches, in line with the 9.3 % of the array_dnl record of that sink.

The drawn parts spread 5 % to 10 % wider before trim than the transistor records (with the four-unit copy 4.68 mV against 4.44 mV at ss_m10C_1v60 and 4.23 mV at the trim point; with the eight-unit copy 4.65 mV and 0.935 % against 4.22 mV and 0.892 % at the trim point), because the draws leave out the small correlations between the other block figures (for example -0.10 between the bias current and the half-scale source), which narrow the spread on transistors.

## Misses

Eight-unit copy:

- 13 parts (0.13 %) lie outside a trim reach. 10 of them have a span too short for gain code 15 (gain error before trim from -2.90 % to -3.91 %), and 3 an offset below the reach of offset code 15 (-15.8 mV to -17.3 mV). Only these parts miss the offset or gain limit after trim (7 at 1.6 V, 9 at 1.55 V); every part inside both reaches ends within 1.61 mV and 0.40 % at 1.6 V, and within 1.56 mV and 0.41 % at 1.55 V.
- 2 parts (0.02 %) have a largest abs(DNL) above 0.5 LSB, at 0.513 LSB and 0.523 LSB; every part is monotonic. The unit sigma did not change, so the DNL shares are those of the four-unit record.

Four-unit copy: 44 parts (0.44 %) lay outside a trim reach, 36 of them with a span too short for gain code 15, 6 too long for gain code 0 and 2 below the offset reach. They were the only parts beyond a limit after trim (1 on offset, 21 on gain).

## The model against the transistors

The check was made on the four-unit copy and not run again, since the model's equations did not change. The ten samples of `signoff sim benches/design.toml tester --corner ss_m10C_1v60 --samples 10` (run folder build/model_records/tester10, schematics, tree of commit 38c5477) were compared with the model carrying the same samples' figures from the macro_blocks record above, the tester's own trim codes, and a0 and rout of the model bench at the corner (`python3 scripts/model_records.py check`, output in build/model_records/check10). DNL and INL are the tester's end-point figures at ss, -10 C, 1.6 V, and they must agree within 0.05 LSB.

| Sample | DNL, transistors (LSB) | DNL, model (LSB) | INL, transistors (LSB) | INL, model (LSB) |
|---|---|---|---|---|
| 1 | 0.0937 | 0.0917 | 0.0799 | 0.0770 |
| 2 | 0.1219 | 0.1228 | 0.0771 | 0.0745 |
| 3 | 0.1493 | 0.1488 | 0.1115 | 0.1067 |
| 4 | 0.1407 | 0.1378 | 0.1392 | 0.1349 |
| 5 | 0.1602 | 0.1602 | 0.1398 | 0.1363 |
| 6 | 0.1657 | 0.1592 | 0.1219 | 0.1169 |
| 7 | 0.1424 | 0.1325 | 0.1113 | 0.0992 |
| 8 | 0.1148 | 0.1156 | 0.1085 | 0.1038 |
| 9 | 0.2696 | 0.2695 | 0.1689 | 0.1648 |
| 10 | 0.1524 | 0.1491 | 0.1214 | 0.1182 |

The largest difference is 0.0121 LSB, so the check is met. The model's offset after trim lies 0.027 mV to 0.036 mV above the tester's and its gain error within 0.005 %, because vos is read in closed loop and so already holds the loop's finite gain that the model applies once more. The same check on the single sink (ten samples, tree of commit 7af2daa) had its largest difference at 0.0053 LSB.
