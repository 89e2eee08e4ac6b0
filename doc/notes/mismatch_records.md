# Mismatch records

Two short benches are run over 300 fixed-seed mismatch samples at ss_m10C_1v60, outside CI, by `make records` (benches/design.toml, scripts/records.py). trim_reach sets up the whole macro at the trim point (ss transistors, res and cap high, 27 C, 1.8 V) and reads the output at code 0 for offset codes 0, 8 and 15 and at code 255 for gain codes 0, 8 and 15, in six operating points. It prints the offset and gain error before trim and the range that each trim DAC reaches on that part, widened by half an end step, which is the tester's rule for a target in reach. array_dnl holds sum at 0.7 V by a source, drives the array and array_bias from the bias stand-in with the gain trim at code 8, and reads the current at codes 0 and 255 and across the carries into bits 6 and 7 (63 to 64, 127 to 128, 191 to 192). The sigma of the DNL at those carries is 11 and 16 times a unit's, so they hold nearly all of the array's DNL risk; the carries into bits 4 and 5 were read in the first record and never came near the limit.

## Trim reach

Record of 2026-12-26 on the grouped array (`signoff sim benches/design.toml trim_reach --corner ss_m10C_1v60 --at temp=27 --at vdd=1.8 --samples 1000 -j 3`, seeds 1 to 1000, on the tree of commit 7aceed4, whose schematics are those of commit 82bf8be with the buffer's M3 and M4 in two fingers, then `python3 scripts/records.py` on its folder), 1,000 samples:

| Figure | Mean | Sigma | Min | Max |
|---|---|---|---|---|
| offset before trim (mV) | 0.31 | 4.33 | -14.07 | 14.13 |
| gain error before trim (%) | -0.106 | 0.868 | -2.933 | 2.865 |
| inside both trim reaches (1 = yes) | 1 | 0 | 1 | 1 |

Every one of the 1,000 parts lies inside both reaches, so the share inside is at least 99.7 % at 95 % confidence (no miss in 1,000). The margins are uneven, though. The part closest to an end of the offset reach (sample 753, -14.07 mV before trim) keeps 1.07 mV, but sample 727, at -2.933 % of gain error before trim, reaches the target with only 0.011 % to spare at gain code 15. With the measured sigmas and the nominal ends of both reaches (-2.94 % of gain, -14.7 mV and +16.7 mV of offset before trim), a normal distribution leaves about 0.05 % of parts beyond the gain reach and 0.03 % beyond the offset reach, so a draw of 1,000 holds no miss with a chance of about two in five. Both spreads would halve if every pbias mirror unit grew from W = 4, L = 4 to W = 8, L = 8 together (below). That change touches three drawn layouts and was not made.

Record of 2026-12-26 on the eight-unit array reference copy (`signoff sim benches/design.toml trim_reach --corner ss_m10C_1v60 --at temp=27 --at vdd=1.8 --samples 300`, the first command of `make records`, on the tree of commit 0b0d72c, then `python3 scripts/records.py` on its folder), 300 samples:

| Figure | Mean | Sigma | Min | Max |
|---|---|---|---|---|
| offset before trim (mV) | 0.31 | 4.22 | -14.75 | 12.99 |
| gain error before trim (%) | -0.058 | 0.892 | -2.610 | 2.065 |
| inside both trim reaches (1 = yes) | 0.9967 | 0.058 | 0 | 1 |

299 of 300 parts (99.67 %) lie inside both reaches, one part short of the 99.7 % that the trim needs on 300 samples. Every part lies inside the gain reach, with 0.3 % to spare at the worst (-2.61 %), where the four-unit copy had left one part in 300 with 0.03 % to spare and the model 0.42 % of parts outside. The miss is sample 281, whose offset before trim of -14.751 mV lies 0.012 mV beyond the offset trim's reach on its short side (offset code 15 raises the output by seven half-units, code 0 lowers it by eight). On the model, 3 of 10,000 parts lie outside the offset reach and 13 outside either reach (99.87 % inside, doc/notes/model_records.md), so one part in 300 is within what that share predicts (a chance of about one in three), but this draw alone stays short of 99.7 %. The offset spread comes from the half-scale source's ten units against bias_gen's ten reference units (about 4 mV) and the bias OTA's offset (about 1.9 mV), which this change did not touch; the array DNL record below was not run again, since the unit sinks and their drawing did not change.

A second draw of 300 samples on the same tree (the same command with `--seed 2`, samples 20001 to 20300, 2026-12-26), run because a 300-sample record cannot tell a share of 99.87 % from one below 99.7 %, gave:

| Figure | Mean | Sigma | Min | Max |
|---|---|---|---|---|
| offset before trim (mV) | 0.10 | 4.12 | -12.32 | 12.07 |
| gain error before trim (%) | -0.021 | 0.883 | -2.360 | 2.466 |
| inside both trim reaches (1 = yes) | 1 | 0 | 1 | 1 |

Every part of the second draw lies inside both reaches. Over the 600 samples of both draws, 599 parts (99.83 %) lie inside both reaches, which meets the 99.7 %; the first draw's miss stays in the record.

Record of 2026-12-25 (make records on the tree of commit d19e374, with the single unit sink of that commit), 300 samples:

| Figure | Mean | Sigma | Min | Max |
|---|---|---|---|---|
| offset before trim (mV) | 0.51 | 4.23 | -13.62 | 12.81 |
| gain error before trim (%) | -0.011 | 1.018 | -2.967 | 3.348 |
| inside both trim reaches (1 = yes) | 1 | 0 | 1 | 1 |

All 300 parts lie inside both reaches, so the share is 100 %. The margin is thin on the gain side: the part at -2.967 % had 0.03 % of reach to spare, and a normal distribution with the measured sigma would leave about 0.4 % of parts outside the gain reach. An earlier record with a different unit sink (below) held one part of 300 outside, at -15.98 mV of offset before trim, beyond the offset trim's lower end of about -14.7 mV.

The offset spread comes mostly from the half-scale source's ten PMOS units against bias_gen's ten reference units, and the gain spread from the PMOS copy in array_bias, the reference units and the bias OTA's offset. Both would halve if every pbias mirror unit grew from W = 4, L = 4 to W = 8, L = 8 together. They must grow together: a W = 4, L = 4 copy of a W = 8, L = 8 diode carries 1.20 times its current at tt (1.18 at ss, 1.23 at ff), so growing only some of them would move every ratio in the macro. That change touches bias_gen, array_bias, halfscale_source, trim_offset, trim_gain and the buffer, with two of the drawn layouts, and was not made. The array reference copy was instead doubled to eight units of the same size (the record of 2026-12-26 above), which narrows the gain spread without moving a ratio.

## Array DNL at the major carries

| Record | Sink | Carries read | Samples within 0.5 LSB | Sigma of DNL at 128 (LSB) | Largest abs(DNL) (LSB) |
|---|---|---|---|---|---|
| 2026-12-25, commit 33f59f3's array | W = 0.5 um, L = 20 um | every carry into bits 4 to 7 | 284 of 300 (94.7 %) | 0.256 | 0.709 |
| 2026-12-25, commit d032451's array, the landed one | two series halves of W = 1 um, L = 20 um | bits 6 and 7 | 300 of 300 | 0.118 | 0.310 |
| 2026-12-25, the array of commit d19e374 (make records on its tree) | W = 0.5 um, L = 20 um | bits 6 and 7 | 272 of 300 (90.7 %) | 0.276 | 0.876 |

With the single W = 0.5 um, L = 20 um device about one part in ten to twenty had a carry beyond 0.5 LSB, while none was non-monotonic (the smallest step over 300 samples was 0.18 LSB in the last record). The landed sink is the two-halves one, whose array is the same netlist as commit d032451's, so the second row of the table is its record.

The trim_reach record of the two-halves design (also 300 samples, same day) gave 4.32 mV and 1.005 % of sigma before trim, with 299 of 300 inside the reach.

## Second draw of the tester's samples

The CI rows judge 40 fixed-seed samples (seeds 1 to 40). A second draw of 40 (`signoff sim signoff/barrel_trim.toml tester --corner ss_m10C_1v60 --samples 40 --seed 2`, seeds 20001 to 20040, on the tree of commit b51f912, whose netlists are those of aa1b604, 2026-12-26, folder build/second_draw) ran the whole macro on transistors with the buffer and both trim DACs extracted, at 1.6 V and at 1.55 V. Every row that judges the samples was met.

| Figure over the 40 samples | 1.6 V | 1.55 V |
|---|---|---|
| monotonic with abs(INL) within 1.5 LSB (and within 0.5 LSB) | 40 of 40 | 40 of 40 |
| both trim codes in reach, offset and gain within their limits after trim | 40 of 40 | 40 of 40 |
| largest abs(DNL), median and worst (LSB) | 0.119, 0.245 | 0.119, 0.244 |
| largest abs(INL), median and worst (LSB) | 0.097, 0.166 | 0.096, 0.165 |
| offset after trim (mV) | -1.40 to 1.22 | -1.33 to 1.25 |
| gain error after trim (%) | -0.28 to 0.24 | -0.29 to 0.24 |
| gain error before trim (%) | -2.37 to 1.76 | |
