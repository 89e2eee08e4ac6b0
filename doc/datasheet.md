# barrel-trim datasheet

barrel-trim is an 8-bit current-steering DAC hard macro on SKY130 for electrode bias and calibration voltages. A buffered output of 0.2 V to 1.2 V drives 10 kOhm in parallel with 10 pF from a single 1.6 V to 1.98 V supply over -10 C to 70 C. Two 4-bit trim codes on macro pins set offset and gain in production, and the output stays monotonic after trim.

## Features

The figures in this list come from the CI run of commit 14273e0 and the records named below.

- 8-bit binary array of 255 cascoded NMOS unit sinks of 78.4 nA (each two series halves of 20 um gate length, 0.86 % current sigma in the 300-sample record of doc/notes/mismatch_records.md) with make-before-break differential switches dumping into vdd, so no code-dependent current reaches vref or vsum
- span set by the ratio of two res_high_po resistors of 16 equal segments (Rf/Rb), by mirror ratios and by the 0.5 V reference, so it does not move with sheet resistance or process corner
- offset trim of 1.96 mV a step and gain trim of 0.39 % a step, both neutral at code 8
- two-stage Miller buffer with a phase margin of 66 degrees or more into 10 kOhm and 10 pF, settling to 0.5 LSB within 1.35 us, with the array tiled from the drawn unit cell
- 237 uA from the supply at code 255 (tt), and 130 uA at code 0 in the datasheet benches of commit 4eda05e
- no clocked logic; every pin is static

## Pins

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| vdd | supply | 1.6 V to 1.98 V | 118 uA to 255 uA over codes and corners |
| vss | supply | 0 V | |
| vref | input | 0.5 V | a MOSFET gate, no DC current |
| vsum | input | 0.7 V | a MOSFET gate, no DC current |
| code0 to code7 | input | CMOS, vss to vdd, code0 is the LSB | a bit driver's first inverter |
| trim_offset0 to trim_offset3 | input | CMOS, 8 is neutral | a bit driver's first inverter |
| trim_gain0 to trim_gain3 | input | CMOS, 8 is neutral | a bit driver's first inverter |
| out | output | 0.2 V to 1.2 V | 10 kOhm in parallel with 10 pF to vss |

The code and trim pins must be static CMOS levels. vref and vsum are the chip's own references. Every figure below was simulated with each of them driven from 20 kOhm with 5 pF of decoupling to vss, and a source of higher impedance or less decoupling is not characterised. Their noise and supply rejection add to the figures below, which take the sources behind the 20 kOhm as ideal.

## Block diagram

    vref ──► bias_gen ── pbias, pcas ──┬──────────────┬──────────────┬──────────────┐
             OTA, Rb, start-up          │              │              │              │
                                 halfscale_source  trim_offset    trim_gain      buffer bias
                                        │              │              │
                      sum (0.7 V) ◄─────┴──────────────┘          dac_array
                       │  ◄── 255 unit sinks of 78.4 nA steered by code[7:0]
                       ├──── Rf ∥ Cf ────┐
    vsum (0.7 V) ──► buffer (+) (−)      ├──► out ──► 10 kOhm ∥ 10 pF
                     two-stage Miller OTA┘

bias_gen forces vref across Rb and copies I_ref = vref/Rb (10 uA at Rb = 50 kOhm) through cascoded PMOS mirrors. The half-scale source and the offset trim DAC push I_ref into sum at offset code 8, the array pulls c units of 2 I_ref/255, and the buffer holds sum at vsum and turns the net current into the output through Rf.

## Transfer function

With code c, offset code o and gain code g:

    Vout = vsum + (Rf/Rb) * vref * ( (2*c*(1 + 0.004*(g - 8)) + (o - 8)) / 255 - 1 )

At Rf = Rb, vref = 0.5 V and vsum = 0.7 V, code 0 gives 0.2 V and code 255 gives 1.2 V, and one LSB is 1.0 V/255 = 3.92 mV. Each offset code above 8 raises every output by half an LSB, and each gain code above 8 raises the span by 0.4 % of its nominal (0.39 % measured, below).

## Trim procedure

The part is trimmed once in production at 27 C and 1.8 V, and the codes are held over supply and temperature.

1. Set the gain code to 8 and the code to 0. Step the offset code from 0 to 15 and read the output at each. Keep the offset code whose output lies nearest 0.2 V.
2. Set the offset code to 8 and the code to 255. Step the gain code from 0 to 15 and read the output at each. The span at gain code k is the code-255 output at k minus the code-0 output at offset code 8. Keep the gain code whose span lies nearest 1.0 V.
3. A target more than half an end step beyond either end of a sweep is out of reach, and the end code is kept.

Choosing the nearest measured point, rather than dividing the error by a nominal step, makes unequal trim steps cost nothing. The offset trim reaches from about -13.7 mV to +15.7 mV of error before trim and the gain trim from about -2.8 % to +3.2 %; the residual after trim is at most half a step, 0.98 mV and 0.20 %, at the trim point. The production tester (tester/run_tester.tcl) follows this procedure on the transistors, with a 2 us wait after each offset step and 10 us after each gain step, since a gain code moves the array's gate line.

## Electrical characteristics

Figures from the CI run of commit 14273e0 (`signoff run signoff/barrel_trim.toml` inside `.ci/run` on a clean clone, 2026-12-27), on bias_gen, halfscale_source, trim_offset, trim_gain, array_bias, bit_driver and the buffer extracted from their layouts (capacitance only), with the array's units as schematics with junction areas and the tile's estimated wire loads. The settling and buffer phase-margin rows come from signoff/tiled_array.toml in the same CI run, with every leaf extracted and the array built from the drawn unit cell. Min and max are over the corners tt_27C_1v80 (typical), ss_m10C_1v60 and ff_70C_1v98, after trim, with nominal devices unless a row names samples.

| Parameter | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|
| Resolution | | 8 | | | bit |
| Monotonic after trim | yes | yes | yes | yes | |
| Output at code 0 minus 0.2 V (offset after trim) | 0.052 | 0.052 | 0.107 | -3 to 3 | mV |
| Gain error after trim | -0.117 | -0.054 | -0.052 | -0.5 to 0.5 | % of full scale |
| Largest abs(DNL) | 0.0041 | 0.0044 | 0.0044 | 0.5 | LSB |
| Largest abs(INL), end point | 0.0056 | 0.0113 | 0.038 | | LSB |
| Offset before trim, both codes at 8 | 0.052 | 0.052 | 0.128 | -13.7 to 15.7 (trim reach) | mV |
| Gain error before trim | -0.059 | -0.054 | -0.054 | -2.8 to 3.2 (trim reach) | % |
| Settling, code 0 to 255, to 0.5 LSB | | | 1.35 (ss) | 2 | us |
| Settling, code 255 to 0, to 0.5 LSB | | | 1.27 (ss) | 2 | us |
| Buffer loop phase margin, code 0 | 66.5 | 74.5 | 82.3 | at least 60 | deg |
| Buffer loop phase margin, code 255 | 74.1 | 82.0 | 90.2 | at least 60 | deg |
| Bias loop phase margin | 65.1 | 66.7 | 68.0 | at least 60 | deg |
| Supply current at code 255 (tt) | | 236.8 | | 360 | uA |
| Start-up from a 10 us supply ramp at code 255, after the ramp | 6.7 | 8.6 | 10.9 | 20 | us |

The INL row is read from the tester's transfers of the same run. The settling rows are judged at ss_m10C_1v60 only. Start-up is set by the array's gate line, about 120 pF of unit-sink gate and 4.4 pF of tile wiring charged by the 8 uA reference branch. At the two worst crossings of the specification's ranges, with the same cells extracted on the tree of commit 01384e8, before the tile's wire loads, every row held (doc/crossings.md): at ss, -10 C, 1.55 V the bias loop had 65.0 degrees and start-up took 10.5 us.

### Mismatch

Over the 40 fixed-seed mismatch samples at ss_m10C_1v60 of the same CI run, every part was monotonic with abs(INL) within 0.5 LSB and trimmed inside the offset and gain limits, and at 1.55 V the same held for all 40. The largest abs(DNL) was 0.223 LSB (median of the 40 parts 0.105 LSB) and the largest abs(INL) 0.171 LSB (median 0.093 LSB). Before trim the offset spread from -10.3 mV to 11.4 mV and the gain error from -2.06 % to 1.83 %. After trim the offset spread from -1.46 mV to 1.40 mV and the gain error from -0.28 % to 0.22 % (-1.41 mV to 1.43 mV and -0.30 % to 0.22 % at 1.55 V). When the supply sagged from 1.6 V to 1.55 V after the transfer, the trimmed offset of every part moved by -0.044 mV to +0.117 mV. In 1,000 transistor samples at the trim point, on the schematics of commit 7aceed4, every part lay inside both trim reaches, the worst with 0.011 % of gain reach to spare (doc/notes/mismatch_records.md). Over 300 samples of the array alone with the two-halves unit sink, every part kept its major carries within 0.5 LSB, and over 10,000 parts drawn in the model (doc/notes/model_records.md, on the netlists of commit 742af8e) every part was monotonic, 99.98 % kept abs(DNL) within 0.5 LSB (largest 0.52 LSB), and 99.87 % lay inside both trim reaches and met every limit after trim at 1.6 V and 1.55 V.

### Integration figures

From one run of `make datasheet` (benches/datasheet.toml) on 2026-12-26 on the tree of commit 4eda05e, with the drawn cells extracted as in the CI run of that commit except bias_gen, which stays a schematic there so that the noise bench can name Rb's segments, and with the array's units as schematics with that commit's wire estimates, without mismatch. Against the run on the netlists of commit 9a7d81c, with only the buffer and the trim DACs extracted, noise, supply rejection at 50 Hz, supply current and output resistance moved by 0.2 % or less and the loop's unity-gain frequency by under 1 %. The supply rejection at 100 kHz fell by 12 dB to 15 dB at code 0 and rose by 3 dB to 7 dB at code 255. With the drawn bias_gen the rejection at 100 kHz is lower at code 255 than this row, and is not characterised. The details are in doc/datasheet_benches.md.

| Parameter | Code | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 | Unit |
|---|---|---|---|---|---|
| Output noise density at 10 Hz | 0 / 128 / 255 | 3503 / 2960 / 5614 | 3494 / 3063 / 5778 | 3543 / 2842 / 5408 | nV/sqrt(Hz) |
| Output noise density at 1 kHz | 0 / 128 / 255 | 464 / 348 / 711 | 454 / 362 / 727 | 481 / 331 / 691 | nV/sqrt(Hz) |
| Output noise, 0.5 Hz to 150 Hz | 0 / 128 / 255 | 26.1 / 22.1 / 41.8 | 26.1 / 22.8 / 43.0 | 26.5 / 21.2 / 40.3 | uV rms |
| Output noise, 0.5 Hz to 10 kHz | 0 / 128 / 255 | 43.7 / 34.0 / 67.8 | 42.8 / 35.2 / 69.2 | 45.3 / 32.6 / 65.9 | uV rms |
| Supply rejection at 50 Hz | 0 / 128 / 255 | 63.2 / 87.1 / 62.2 | 62.1 / 72.1 / 57.7 | 62.8 / 75.0 / 67.8 | dB |
| Supply rejection at 100 kHz, bias_gen as a schematic | 0 / 128 / 255 | 31.1 / 32.1 / 33.5 | 29.6 / 30.2 / 30.8 | 32.5 / 33.6 / 34.8 | dB |
| Supply current | 0 / 128 / 255 | 129.9 / 184.2 / 236.9 | 117.8 / 171.9 / 224.5 | 147.0 / 201.7 / 254.5 | uA |
| Output resistance at DC (1 Hz) | 0 / 128 / 255 | 3.09 / 1.49 / 1.05 | 2.26 / 1.23 / 0.94 | 12.6 / 3.52 / 1.90 | Ohm |
| Loop unity-gain frequency | 0 / 255 | 2.59 / 2.67 | 2.38 / 2.49 | 2.81 / 2.96 | MHz |

The supply current rises with code because the output stage supplies the load, 20 uA at code 0 and 120 uA at code 255 into 10 kOhm; the array's units draw the same current from vdd in either switch state. The output noise is set by MOSFET current noise, not by the resistors: Rb contributes 28 nV/sqrt(Hz) to 29.5 nV/sqrt(Hz) at codes 0 and 255, about sqrt(4kTR) for 50 kOhm, and cancels at code 128. Below a few kilohertz the flicker noise of the bias generator's OTA and of the array reference's PMOS copies dominates, so code 255 is the noisiest code. Power-up takes the start-up time in the table above.

## Behavioural model

model/barrel_trim.va, compiled by OpenVAF, is the transfer function above with the bit weights, trim steps, Rf/Rb, the loop's offset, gain and poles, and the output resistance taken from block simulations at each corner (doc/notes/model.md). Against the whole macro on transistors, over codes 0, 17, ..., 255 after the tester's trim, it agreed within 0.029 mV at tt, 0.018 mV at ss and 0.148 mV at ff (limit 2 mV) in the CI run of commit 14273e0. In the same CI run the model bench measured an offset step of 1.961 mV at tt (e0 = 0.0039229 of vref) and a gain step of 0.392 % (d0).

## Layout

| Cell | Area (um2) |
|---|---|
| buffer | 20160 |
| trim_offset | 3974 |
| trim_gain | 3246 |
| bias_gen | 21114 |
| halfscale_source | 961 |
| array_bias | 54459 |
| bit_driver | 70 |
| dac_unit (one unit) | 208 |
| total of the leaf cells | 104193 |

The areas come from the CI run of commit 14273e0, in which each cell passed DRC in the kit's KLayout deck and Magic's full rules, LVS against its schematic and extraction. The unit cell tiles by abutment at 21.43 um by 10.3 um, so the 255 units of the array would take about 56,300 um2 once tiled, and a bit driver at a row's end needs a gap before the row's first tile. The array is not assembled yet. The macro's sign-off simulates its units as schematics with the tile's estimated wire loads, and its settling and loop benches also run with each bit built from the drawn unit's extraction. The layout of each cell is shown under Plots.

## Plots

Each plot's caption names the run that made it. scripts/datasheet_plots.py draws them (`make datasheet`), and scripts/layout_png.py draws the layouts (`make layout-plots`).

| Plot | Content |
|---|---|
| ![transfer](plots/transfer.png) | output against code after trim at the three corners |
| ![dnl](plots/dnl_corners.png) ![inl](plots/inl_corners.png) | DNL and INL after trim at the three corners |
| ![dnl samples](plots/dnl_samples.png) ![inl samples](plots/inl_samples.png) | DNL and INL of the 40 mismatch samples at ss_m10C_1v60 |
| ![rise](plots/settling_rise.png) ![fall](plots/settling_fall.png) | both full-scale edges |
| ![loop 0](plots/loop_code0.png) ![loop 255](plots/loop_code255.png) | loop gain and phase at codes 0 and 255 |
| ![noise](plots/noise_density.png) | output noise density |
| ![idd](plots/idd_code.png) | supply current against code |
| ![buffer](layout_buffer.png) ![trim_offset](layout_trim_offset.png) ![trim_gain](layout_trim_gain.png) | the buffer and both trim DACs |
| ![bias_gen](layout_bias_gen.png) ![halfscale_source](layout_halfscale_source.png) ![array_bias](layout_array_bias.png) | the bias generator, the half-scale source and the array reference |
| ![bit_driver](layout_bit_driver.png) ![dac_unit](layout_dac_unit.png) | the switch driver and the unit cell |
