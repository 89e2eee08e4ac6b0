# barrel-trim

barrel-trim is an 8-bit current-steering DAC hard macro on SKY130 that sets electrode bias and calibration voltages on a wearable biopotential chip. Its buffered output spans 0.2 V to 1.2 V into 10 kOhm in parallel with 10 pF, from a single 1.6 V to 1.98 V supply over -10 C to 70 C, and it stays monotonic after production trim. Offset and gain are trimmed by two 4-bit codes that are macro pins.

The output depends only on the ratio of two res_high_po resistors built from the same 16 segments, on mirror ratios and on the 0.5 V reference, so the span and both trim steps do not move with the sheet resistance or the process corner. Cascode gates are made by replicas of the devices that they bias.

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

| Cell | Kind | Content |
|---|---|---|
| bias_gen | xschem leaf, drawn | folded-cascode OTA forcing vref across Rb (16 segments), PMOS mirror with lvt cascodes, replica pcas, start-up |
| halfscale_source | xschem leaf, drawn | cascoded PMOS copy of 248/255 of I_ref into sum |
| trim_offset | xschem leaf, drawn | 4-bit DAC pushing (15 - o) half-units into sum |
| trim_gain | xschem leaf, drawn | 4-bit DAC in the array reference branch, 0.39 % a step |
| dac_unit | xschem leaf, drawn as a tile | long-L nfet sink in two series halves (W = 1 um, L = 20 um each), cascode and differential switch pair, every device of mult = m = units (the copies that one instance stands for) |
| array_bias | xschem leaf, drawn | eight-unit PMOS copy of I_ref into a 102-unit reference branch, replica ncas, decoupled gate lines |
| bit_driver | xschem leaf, drawn | make-before-break complementary switch driver |
| buffer | xschem leaf, drawn | two-stage Miller OTA with Rf, Cf, Cc and Rz, clamp on sum |
| dac_array | SPICE, typed out by scripts/dac_array.tcl | one dac_unit instance a bit, whose devices carry mult = m = 2^k, 8 bit drivers, array_bias |
| barrel_trim | SPICE, hand-written | the macro |
| barrel_trim model | Verilog-A for OpenVAF, model/barrel_trim.va | the transfer function with weights, trim steps, Rf/Rb, loop offset, gain and poles measured by block simulations (doc/notes/model.md) |

The leaf schematics in xschem/ are drawn in xschem and are the sources: signal flows left to right, vdd is at the top and vss at the bottom, each stage is labelled and every device carries the reason for its size beside it. Repeated devices are vector instances, so each copy has its own mismatch draw. Each drawing's netlist was compared with the netlist of the generated drawing it replaced, as recorded in doc/notes/schematics.md.

## Layout

Every leaf cell is drawn, each by one Magic Tcl script in layout/ that places the kit's generated devices and draws wires, vias and labels, with the drawing procedures that the scripts share in layout/draw.tcl (`make layout` writes build/layout/CELL.gds). Each has its own configuration of kind analog in signoff/ with DRC in the kit's KLayout deck and Magic's full rules, LVS against its xschem netlist, a capacitance-only extraction and a row of its own on the extracted cell at the three corners.

| Cell | Area (um2) | Placement | Own row |
|---|---|---|---|
| buffer | 20160 | input pair M1/M2 as AABBBBAA in one diffusion between dummies on tail, cascodes M1C/M2C as ABBA halves between dummies, M3/M4 as ABBA between dummies on n2, M8 in its own diffusion between the M5 halves, Rf's 16 segments in one row with dummies at both ends, Cc and Cf with their bottom plates on out | phase margin at code 0 from buffer_ac, at least 60 deg |
| trim_offset | 3974 | the 17 bank diodes and the 15 binary sources in one 4 x 8 array with the bits spread through it and dummies at the row ends, and a switch row of one slice a bit with 2^k-finger switch pairs | every step within 10 % of a half unit; every switch to sum within 50 mV at ss, -10 C, 1.55 V in 40 samples |
| trim_gain | 3246 | the 8 diode units and the binary sources interleaved in one row of 25 fingers with end dummies | every step within 10 % of 0.394 % |
| bias_gen | 21114 | Rb's 16 segments in one row with dummies at both ends, of the buffer's Rf segment, pitch and orientation; OTA input pair ABBA between dummies; the ten reference units in one row between dummies with their cascodes above; start-up in a row apart; pbias and pcas MIMs with their bottom plates on vdd | 10 I_copy Rb / vref from 0.9987 to 1.001 (I_ref against vref/Rb) |
| halfscale_source | 961 | the ten copies and their cascodes in one row of columns with a dummy copy at each end, the fractional leg in the sixth slot so that the copy's centroid is 0.08 um from the row's centre | copy ratio within 0.1 % of 248/255 |
| array_bias | 54459 | the 204 reference sink fingers in 17 rows of 12, each row symmetric about its centre, with dummies at the row ends and a dummy row above and below; the 102 cascodes in one row with end dummies; the eight mirror units and the replica's ninth in one row with dummies; gate-line MIMs with their bottom plates on vss | 102 unit currents against the reference current at gain code 8 within 250 ppm |
| bit_driver | 70 | four inverter columns at the 10.3 um pitch of a unit row, rails and outputs at the unit's track heights | on/off crossing level at least 1.02 V into 128 units |
| dac_unit | 208 | one unit as a tile of 21.43 um by 10.3 um with its seven nets on met3 tracks from edge to edge and vss shields between the switch lines and ng, ncas and sum, tiling by abutment (a 3 by 3 grid clean in Magic's full rules and the kit's KLayout deck) | unit current change within 0.1 % over sum from 0.45 V to 0.95 V |
| total | 104193 | the eight leaf cells, one unit cell among them (255 tiled units would take about 56,300 um2) | |

The areas come from the CI run of commit 14273e0, in which each configuration ended SIGNOFF PASS. A bit driver placed against a row's first tile overlaps its ring side, so the array, which is not drawn yet, must leave a gap there (doc/notes/dac_unit.md). The matching choices are listed in doc/design_review.rst, and each cell's note in doc/notes/ describes its drawing. `make layout-plots` draws doc/layout_CELL.png for every drawn cell with scripts/layout_png.py.

The macro's configuration simulates seven of the eight leaves extracted in every macro bench. dac_unit stays a schematic there, since the specification judges DNL on the schematic array, and that schematic carries the tile's wiring as estimated wire loads (spice/dac_unit_wiring.inc). signoff/tiled_array.toml runs the settling and loop benches on the macro with the array built from the drawn unit, each bit one instance of the unit's extraction with units = 2^k. Every drawn cell but the buffer is taken as signoff's extraction in its own configuration with each group of parallel fingers written as one instance of mult = m = count (`make merged`, scripts/merge_parallel.tcl), which keeps the fingers' mismatch and cuts the tester's deck from 858 to 350 kit MOSFETs (doc/notes/tester.md). The buffer is left to signoff's own extraction, so that its planted layout fault reaches the row that must catch it.

The block benches, which probe devices by name, run on the schematics through benches/design.toml, which holds the three sign-off corners and the crossings.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.6 V to 1.98 V |
| vref | input | 0.5 V, gate only |
| vsum | input | 0.7 V, gate only |
| code0 to code7 | input | CMOS, code0 is the LSB |
| trim_offset0 to trim_offset3 | input | CMOS, 8 is neutral, each code above 8 raises the output by 1.96 mV |
| trim_gain0 to trim_gain3 | input | CMOS, 8 is neutral, each code above 8 raises the span by 0.39 % |
| out | output | 0.2 V to 1.2 V |

## Results

Every figure below comes from one run: `signoff run signoff/barrel_trim.toml` inside `.ci/run` on a clean clone of commit 14273e0 (2026-12-27), with an empty HOME. bias_gen, halfscale_source, trim_offset, trim_gain, array_bias, bit_driver and the buffer were simulated from their extracted layouts (capacitance only) in every bench that holds them, and the array's units as schematics with junction areas and the tile's estimated wire loads. The run ended SIGNOFF PASS for barrel_trim, with every row met and all three planted faults caught, SIGNOFF PASS for tiled_array and SIGNOFF PASS for each of the eight drawn cells' configurations. `make` and `make test` together took 1008 s of wall time on 8 cores and 88.3 min of CPU.

doc/datasheet.md gives the same rows as minimum, typical and maximum over the corners, with the integrator's figures (noise, supply rejection, supply current against code, output resistance) and the plots.

| Row | Limit | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|---|
| function_typical, monotonic after trim (1 = yes) | 1 | 1 | | |
| function, monotonic after trim | 1 | 1 | 1 | 1 |
| dnl, largest abs(DNL) (LSB) | 0.5 | 0.0044 | 0.0041 | 0.0041 |
| offset after trim (mV) | -3 to 3 | 0.052 | 0.107 | 0.086 |
| gain_error after trim (%) | -0.5 to 0.5 | -0.054 | -0.117 | -0.052 |
| offset_before_trim (mV, stretch) | -13.7 to 15.7 | 0.052 | 0.128 | 0.099 |
| gain_error_before_trim (%, stretch) | -2.8 to 3.2 | -0.054 | -0.059 | -0.058 |
| mismatch_yield, 40 samples | 0.95 | | 1.0 (40 of 40) | |
| settling_rise (us) | 2 | | 1.34 | |
| settling_fall (us) | 2 | | 1.27 | |
| phase_margin_code0 (deg) | 60 | 74.5 | 82.3 | 66.5 |
| phase_margin_code255 (deg) | 60 | 82.4 | 90.4 | 74.5 |
| supply_current at code 255 (uA) | 360 | 236.8 | | |
| bias_stability (deg) | 60 | 66.7 | 65.1 | 68.0 |
| startup (us) | 20 | 8.6 | 10.9 | 6.7 |
| model_agreement (mV) | 2 | 0.029 | 0.018 | 0.148 |
| inl_after_trim_tight, 40 samples (stretch) | 0.95 | | 1.0 | |
| mismatch_yield_1v55, 40 samples (stretch) | 0.95 | | 1.0 | |

The project's own rows in that run: trim_steps 1 at every corner, mismatch_trimmed 40 of 40, dnl_mismatch at most 0.223 LSB over the 40 samples (range 0.044 to 0.223, limit 0.5), offset_supply_shift from -0.044 mV to +0.117 mV over the 40 samples (limit 0.3 mV either way), startup_live 1 at every corner, bias_ota_gain 100.1 dB, 89.6 dB and 99.2 dB inside the loop (at least 55), and rf_rb 0.999997, 0.999999 and 0.99998 (within 1 % of 1). The planted fault msb_126_units was caught by function_typical, rb_15_segments, Rb built from 15 of its 16 segments in bias_gen's schematic and layout, by rf_rb at 1.0667, and rf_15_segments, a metal1 strap across one of Rf's 16 segments in the buffer's layout, by rf_rb at 0.9375.

The array built from the drawn unit, with every leaf extracted, gives the same settling and phase-margin figures within 0.4 degrees and 0.02 us in signoff/tiled_array.toml, in the same CI run:

| Row | Limit | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|---|
| settling_rise_tiled (us) | 2 | | 1.35 | |
| settling_fall_tiled (us) | 2 | | 1.27 | |
| phase_margin_code0_tiled (deg) | at least 60 | 74.5 | 82.3 | 66.5 |
| phase_margin_code255_tiled (deg) | at least 60 | 82.0 | 90.2 | 74.1 |

The drawn cells' own rows in the same CI run, at tt, ss and ff:

| Configuration | Row | Limit | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|---|---|
| buffer | buffer_phase_margin (deg) | at least 60 | 75.8 | 83.7 | 67.7 |
| trim_offset | every step (half units) | 0.9 to 1.1 | 1.0011 | 0.9871 | 1.0109 |
| trim_offset | largest switch drop, 40 samples at 1.55 V (mV) | 50 | | 7.5 | |
| trim_gain | every step (% of code 8 current) | 0.355 to 0.434 | 0.3925 | 0.3868 | 0.3969 |
| bias_gen | 10 I_copy Rb / vref | 0.9987 to 1.001 | 0.99980 | 0.99966 | 0.99988 |
| halfscale_source | copy ratio over 248/255 | 0.999 to 1.001 | 0.99982 | 1.0004 | 0.99916 |
| array_bias | 102 I_u over the reference current, less 1 (ppm) | -250 to 250 | 16.9 | -7.5 | 29.9 |
| bit_driver | on/off crossing level, 128 units with their tiles' wire loads (V) | at least 1.02 | 1.498 | 1.278 | 1.660 |
| dac_unit | unit current change over sum from 0.45 V to 0.95 V (%) | 0.1 | 0.033 | 0.023 | 0.033 |

The buffer's planted fault input_pair_centroid was caught by LVS in signoff/buffer.toml. The rows of bias_gen and halfscale_source compare the extracted cell with copies written as Magic writes fingers, without nrd and nrs, and that of array_bias takes its unit from the drawn dac_unit (the design review, finding 27).

A tester deck now holds 350 kit MOSFET instances, with six drawn cells merged and the buffer from signoff's own extraction, against 858 with every finger its own instance and 451 in the CI run of commit d075827, when only three cells were drawn (doc/notes/tester.md). In the CI run of commit 14273e0 a tester run took 33.6 s to 66.5 s of CPU (median 48.9 s over 83 runs, 52.0 s at ss_m10C_1v60 without mismatch), with up to eight runs at once on 8 cores, and a model bench run 26.1 s to 29.3 s, against a tester median of 29.6 s in the CI run of commit 9ef8a29. The machine was slower that day rather than the deck heavier: run side by side at ss_m10C_1v60 without mismatch, the tester took 63.6 s on the tree of commit a212ff9 and 45.7 s on the tree of commit 3ef5b04. Every code is held 2 us. The row with the least margin is the bias loop's phase margin, 65.1 degrees at ss_m10C_1v60 against 60, which fell by 4.3 degrees when bias_gen was extracted (the design review, finding 30).

## Tools and use

The project needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, Magic, netgen, KLayout, OpenVAF, Tcl 8.6 and `signoff`, the project's sign-off command (read `signoff help`). The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. The plots of `make datasheet` need matplotlib in $PYTHON_EXE or python3 (Debian's python3-matplotlib serves `make datasheet PYTHON_EXE=/usr/bin/python3`); CI does not draw them.

| Command | What it does |
|---|---|
| `make` | installs the distribution packages that are missing, netlists the xschem leaves, types out the array, and runs the production tester once at the typical corner, printing its table |
| `make test` | the same set-up, then the tcltest cases of the tester's arithmetic and `signoff run` on every configuration in signoff/ |
| `make layout` | draws the eight leaf cells with Magic into build/layout/ (also run by `make test`) |
| `make merged` | the drawn cells that the macro simulates, from signoff's extraction with parallel fingers merged, and the drawn unit with its parameter units, into build/merged/ (also run by `make` and `make test`) |
| `make model` | compiles model/barrel_trim.va with OpenVAF into build/model/barrel_trim.osdi (also run by `make test`) |
| `make model-sigmas`, `make model-records` | outside CI: the block sigmas over 300 mismatch samples (macro_blocks), then 10,000 parts on the model, trimmed and read at ss_m10C_1v60 and 1.55 V, in build/model_records/summary.md (doc/notes/model_records.md) |
| `make datasheet` | outside CI: the datasheet's own benches (noise, supply rejection, supply current against code, output resistance, edges, loop gain) at the three corners through benches/datasheet.toml, then the plots in doc/plots/ (doc/datasheet_benches.md) |
| `make crossings` | outside CI: every block bench at ten crossings of the specification's ranges and the tester, settling and loop at the two worst, with the table in build/crossings/table.md (doc/crossings.md) |
| `make records` | outside CI: 300 fixed-seed mismatch samples at ss_m10C_1v60 of the offset, gain error and trim reach at the trim point (trim_reach) and of the array's DNL at the carries into bits 6 and 7 with sum held (array_dnl), summarised in build/records/summary.md (doc/notes/mismatch_records.md) |

Both commands run scripts/setup.sh first, which installs Tcl, make and patch from the distribution (and its ngspice and xschem where the machine has none) and stops if signoff or the PDK is missing. CI runs `.ci/run`, which calls `make test`.

## Production tester

tester/run_tester.tcl drives one ngspice session a part over a pipe (its deck and trim schedule in tester/macro.tcl, which the model bench shares), as a production tester drives its instrument. At the corner's process, 27 C and 1.8 V it steps the offset trim over code 0 and the gain trim over code 255. The offset code is the one whose code 0 output lies nearest 0.2 V, and the gain code the one whose span (code 255 at that gain code minus code 0 at offset code 8) lies nearest 1.0 V, so unequal trim steps cost nothing. A target more than half an end step beyond either end of a sweep is out of reach, and the end code is kept. The tester then holds both codes, sets the corner's supply and temperature, and steps all 256 codes. Codes are stepped in a transient with 20 ns edges through 1 kOhm, and each code is read 2 us after its edge. A gain code moves the array's gate line, so each gain point is read 10 us after its edge and the first 20 us after the full-scale step. After the transfer the tester reads code 0 once more after 10 us, ramps the supply to 1.55 V in 1 us and reads it again 9 us later, and prints the difference as offset_shift_mv. vref and vsum come from 20 kOhm with 5 pF of decoupling, as in every bench (benches/reference.inc). A DC sweep is not used, because ngspice's DC sweep falls back to gmin stepping on the extracted cells' reversed fingers and on whole-code steps (doc/notes/tester.md). The deck uses KLU and a truncation tolerance of 10, and each run leaves its transfer in transfer.txt. The arithmetic lives in tester/trim.tcl with tcltest cases in tests/trim.test. The monotonic rule is that every step is strictly positive, and DNL and INL are end-point figures.

## Documents

| Document | Content |
|---|---|
| doc/datasheet.md | the datasheet: pins, transfer function, trim procedure, electrical characteristics and plots |
| doc/hand_calculations.md | first-order numbers that the blocks were sized from |
| doc/buffer_sizing.md | the buffer's Miller design plan |
| doc/design_review.rst | the review's findings and the test or run that covers each |
| doc/notes/ | each block's design note and the design failures met, and the tester's |
