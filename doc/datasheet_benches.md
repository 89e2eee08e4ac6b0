# Datasheet benches

The datasheet benches characterise the whole macro beyond the specification's rows: output noise, supply rejection, supply current against code, output resistance, and the settling and loop-gain waveforms that the plots in doc/plots need. Each is a plain deck in benches/datasheet/ that drives the macro as the sign-off benches do, with every code pin fed from a CMOS level through 1 kOhm, trims at 8, 0.5 V on vref, 0.7 V on vsum, and 10 kOhm in parallel with 10 pF on out. benches/datasheet.toml runs them at the three sign-off corners with the buffer, trim_offset and trim_gain simulated from their extracted layouts (capacitance only) and the other blocks from their schematics. CI never reads that configuration.

`make datasheet` runs every bench at every corner with `signoff sim`, two at a time, into build/datasheet/CORNER/BENCH, and then draws the plots with scripts/datasheet_plots.py. The plots of the transfer, DNL and INL come from the tester's transfer.txt files in a signoff build folder, which SIGNOFF_BUILD names (build/signoff/barrel_trim by default). The script needs matplotlib, which it takes from $PYTHON_EXE or python3.

## Benches

| Bench | Deck | Measurement |
|---|---|---|
| noise | benches/datasheet/noise.sp | .noise from vsum to out at codes 0, 128 and 255 with the sparse solver. Densities at 10 Hz and 1 kHz, output noise integrated from 0.5 Hz to 150 Hz and to 10 kHz, and the share of Rb's 16 res_high_po segments from ngspice's own per-device contributions |
| psrr | benches/datasheet/psrr.sp | AC of 1 V on the supply source, rejection at 50 Hz and 100 kHz at codes 0, 128 and 255 |
| idd | benches/datasheet/idd.sp | transient through codes 0, 16 ... 240 and 255 with 20 ns edges, 10 us at code 0 and 3 us at each later code, each read as the mean over the last 1 us of its hold |
| rout | benches/datasheet/rout.sp | AC current into out at codes 0, 128 and 255, read at 1 Hz and 1 kHz with the 10 kOhm load taken out |
| edges | benches/datasheet/edges.sp | the settling bench's 0 to 255 and 255 to 0 steps, with out and sum written out |
| loop_gain | benches/datasheet/loop_gain.sp | the loop bench's loop gain by T = H/(1 - H) at codes 0 and 255, with gain and phase written out |

## Results

Every figure below comes from one run of `make datasheet` on 2026-12-26 on the tree of commit 4eda05e, beside a few short block runs. The plots were drawn by the same run's plot step, scripts/datasheet_plots.py with /usr/bin/python3 (Debian's python3-matplotlib), from that run's folders and from the build folder of the CI run of commit 4eda05e on its clean clone. halfscale_source, trim_offset, trim_gain, array_bias and bit_driver were taken as in that CI run, extracted with their parallel fingers merged, and the buffer from signoff's own extraction. bias_gen stayed a schematic, so that the noise bench can name Rb's segments, and the array's units are schematics. vref and vsum came from 20 kOhm with 5 pF of decoupling. No mismatch was applied (`--samples 0`). Against the run of the same benches on the tree of commit 9a7d81c, with only the buffer and the trim DACs extracted, noise, rejection at 50 Hz, supply current and output resistance moved by 0.2 % or less, the loop's unity-gain frequency by under 1 % and its phase margins by under 0.2 degrees. The rejection at 100 kHz fell by 12 dB to 15 dB at code 0 and rose by 3 dB to 7 dB at code 255 (45.1, 34.5 and 27.6 dB at codes 0, 128 and 255 at tt in that run), which was not traced to a cell.

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| Noise density at 10 Hz, code 0 (nV/sqrt(Hz)) | 3503 | 3494 | 3543 |
| Noise density at 10 Hz, code 128 (nV/sqrt(Hz)) | 2960 | 3062 | 2842 |
| Noise density at 10 Hz, code 255 (nV/sqrt(Hz)) | 5614 | 5778 | 5408 |
| Noise density at 1 kHz, code 0 (nV/sqrt(Hz)) | 464 | 454 | 481 |
| Noise density at 1 kHz, code 128 (nV/sqrt(Hz)) | 348 | 362 | 331 |
| Noise density at 1 kHz, code 255 (nV/sqrt(Hz)) | 711 | 727 | 691 |
| Rb's share at 1 kHz, code 0 (nV/sqrt(Hz)) | 29.00 | 28.45 | 29.53 |
| Rb's share at 1 kHz, code 128 (nV/sqrt(Hz)) | 0.20 | 0.21 | 0.67 |
| Rb's share at 1 kHz, code 255 (nV/sqrt(Hz)) | 28.57 | 28.46 | 28.06 |
| Noise 0.5 Hz to 150 Hz, code 0 (uV rms) | 26.1 | 26.1 | 26.5 |
| Noise 0.5 Hz to 150 Hz, code 128 (uV rms) | 22.1 | 22.8 | 21.2 |
| Noise 0.5 Hz to 150 Hz, code 255 (uV rms) | 41.8 | 43.0 | 40.3 |
| Noise 0.5 Hz to 10 kHz, code 0 (uV rms) | 43.7 | 42.8 | 45.3 |
| Noise 0.5 Hz to 10 kHz, code 128 (uV rms) | 34.0 | 35.2 | 32.5 |
| Noise 0.5 Hz to 10 kHz, code 255 (uV rms) | 67.8 | 69.2 | 65.9 |
| Rb's share 0.5 Hz to 10 kHz, code 0 (uV rms) | 2.90 | 2.84 | 2.95 |
| Rb's share 0.5 Hz to 10 kHz, code 128 (uV rms) | 0.10 | 0.10 | 0.12 |
| Rb's share 0.5 Hz to 10 kHz, code 255 (uV rms) | 2.85 | 2.84 | 2.80 |
| PSRR at 50 Hz, code 0 (dB) | 63.2 | 62.1 | 62.8 |
| PSRR at 50 Hz, code 128 (dB) | 87.1 | 72.1 | 75.0 |
| PSRR at 50 Hz, code 255 (dB) | 62.2 | 57.7 | 67.8 |
| PSRR at 100 kHz, code 0 (dB) | 31.1 | 29.6 | 32.5 |
| PSRR at 100 kHz, code 128 (dB) | 32.1 | 30.2 | 33.6 |
| PSRR at 100 kHz, code 255 (dB) | 33.5 | 30.8 | 34.8 |
| Supply current, code 0 (uA) | 129.9 | 117.8 | 147.0 |
| Supply current, code 128 (uA) | 184.2 | 171.9 | 201.7 |
| Supply current, code 255 (uA) | 236.9 | 224.5 | 254.5 |
| Supply current, least of 17 codes (uA) | 129.9 | 117.8 | 147.0 |
| Supply current, largest of 17 codes (uA) | 236.9 | 224.5 | 254.5 |
| Output resistance at 1 Hz, code 0 (Ohm) | 3.09 | 2.26 | 12.61 |
| Output resistance at 1 Hz, code 128 (Ohm) | 1.49 | 1.23 | 3.52 |
| Output resistance at 1 Hz, code 255 (Ohm) | 1.05 | 0.94 | 1.90 |
| Output impedance at 1 kHz, code 0 (Ohm) | 3.12 | 2.31 | 12.61 |
| Output impedance at 1 kHz, code 128 (Ohm) | 1.51 | 1.26 | 3.53 |
| Output impedance at 1 kHz, code 255 (Ohm) | 1.07 | 0.96 | 1.91 |
| Rising settling to 0.5 LSB (us) | 0.97 | 1.18 | 0.78 |
| Falling settling to 0.5 LSB (us) | 0.98 | 1.24 | 0.77 |
| Lowest sum during the edges (V) | 0.463 | 0.459 | 0.464 |
| Phase margin, code 0 (deg) | 79.9 | 87.9 | 71.9 |
| Phase margin, code 255 (deg) | 88.9 | 97.2 | 80.8 |
| Unity-gain frequency, code 0 (MHz) | 2.59 | 2.38 | 2.81 |
| Unity-gain frequency, code 255 (MHz) | 2.67 | 2.49 | 2.96 |
| Loop gain at 1 kHz, code 0 (dB) | 67.0 | 67.5 | 56.8 |
| Loop gain at 1 kHz, code 255 (dB) | 70.5 | 69.3 | 70.5 |

Where the same figure is a sign-off row, it agrees with the CI run of commit 4eda05e within what bias_gen's schematic changes: supply current at code 255 of 236.9 uA against 236.8 uA, settling at ss of 1.18 us and 1.24 us as there, and every phase margin within 0.1 degree.

## Noise

The thermal noise of the poly resistors is present in .noise. Rb's share at 1 kHz is 28.0 nV/sqrt(Hz) to 29.5 nV/sqrt(Hz) at codes 0 and 255, close to sqrt(4kTR) of 28.8 nV/sqrt(Hz) for 50 kOhm at 27 C, and it cancels at code 128, where the output does not depend on I_ref. A breakdown of the tt deck with ngspice's per-device contributions, run outside `make datasheet` on the single-sink netlist of commit 7af2daa, gave 28.7 nV/sqrt(Hz) for the buffer's resistors (Rf and the rest) at 100 kHz. The resistors alone would therefore leave a floor of about 41 nV/sqrt(Hz) at codes 0 and 255 and 29 nV/sqrt(Hz) at code 128.

The output noise is 5 to 11 times that floor near 100 kHz and more at lower frequencies, because MOSFET current noise dominates. In the same breakdown at tt the white level near 100 kHz (226 nV/sqrt(Hz) at code 0) came mostly from the bias generator's OTA (211 nV/sqrt(Hz)), whose folded NMOS sinks xm3 and xm4 carry most of it as channel thermal noise. That noise sits in series with vref across Rb, so at low frequency it reaches out with Rb's weight of |2c/255 - 1| and cancels at code 128 (0.07 uV rms of the 0.5 Hz to 150 Hz noise there). The half-scale source's mirror added 63 nV/sqrt(Hz) at every code. At codes 128 and 255 the array's reference branch dominated instead (200 nV/sqrt(Hz) and 375 nV/sqrt(Hz)), since its current noise is copied into every switched unit, and the gain trim added 52 nV/sqrt(Hz) and 103 nV/sqrt(Hz). Below a few kilohertz the flicker noise of the same devices takes over. From 0.5 Hz to 150 Hz at code 0 the bias generator gave 21.7 uV rms of 26.1 uV rms, and at code 255 the array reference's PMOS copy devices (xmp1 to xmp4 in array_bias) gave most of the array's 48.9 uV rms. That breakdown was made on the four-unit reference copy and not run again. The eight-unit copy averages the copy's flicker noise over twice the devices, and the noise from 0.5 Hz to 150 Hz at code 255 fell from 52.4 uV rms to 41.8 uV rms at tt. Code 255 is the noisiest code, since both paths add there, and code 0 and code 128 are close to each other.

## Supply rejection

The rejection at 50 Hz is 57 dB or better at every corner and code. At 100 kHz, where the buffer's loop gain is down to 29 dB to 32 dB, it falls to 29.6 dB to 34.8 dB over the three codes and corners, the least at code 0 at ss.

## Limits of these benches

- The benches run at the three sign-off corners only, without mismatch, and not at the crossings of the specification's ranges.
- Rf's own share of the noise is not printed by the noise bench, because its segments lose their names in the extracted buffer. Rb stands for the poly resistors there.
- .noise is small-signal at a fixed code. The noise during a code change is not measured, since ngspice devices make no noise in a transient, and neither is the glitch energy of a code edge.
- The code pins are driven from a supply of their own, so the rejection figures leave out the pin drivers' share. vref and vsum come from ideal sources behind 20 kOhm with 5 pF of decoupling, so the reference's own noise and supply rejection are not included, only the thermal noise of the 20 kOhm.
- The supply current is read with the code static, not during a code edge.
- The output resistance is small-signal. The load-current range at which the buffer leaves regulation is not measured.

## Plots

scripts/datasheet_plots.py writes these PNGs into doc/plots/, each with a caption naming the run that made it. The tester plots come from the CI run of commit 4eda05e and the others from the `make datasheet` run above.

| File | Content | Source |
|---|---|---|
| transfer.png | output against code after trim, three corners | tester |
| dnl_corners.png, inl_corners.png | end-point DNL and INL after trim, three corners | tester |
| dnl_samples.png, inl_samples.png | end-point DNL and INL after trim of the 40 mismatch samples at ss_m10C_1v60 | tester |
| settling_rise.png, settling_fall.png | both full-scale edges and their error in LSB, three corners | edges |
| loop_code0.png, loop_code255.png | loop gain and phase, three corners | loop_gain |
| noise_density.png | output noise density at codes 0, 128 and 255, three corners, and Rb's share at tt | noise |
| idd_code.png | supply current against code, three corners | idd |
