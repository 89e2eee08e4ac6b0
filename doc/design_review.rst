Design review
=============

The plan was reviewed before any circuit was designed, with concrete cases
worked through it from the requirements and the plan alone. Every finding
below changed the plan, and no requirement was eased. A second reading of the
plan added the last two cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The offset trim moved the output the wrong way. A part at +4 mV got
       o = 6 and went to +7.9 mV.
     - high
     - Each offset code above 8 takes I_u/2 out of sum, so it raises the
       output.
     - tcltest cases codes-positive-offset and codes-residual-shrinks; the
       trim_offset_dc bench at o = 0, 8 and 15; the tester's trim_steps_ok
       figure at every corner.
   * - 2
     - Neutral trim codes were not neutral. Unipolar DACs on exact fixed
       copies put code 0 at 0.184 V and the span at 1.032 V for a perfect
       part.
     - high
     - At code 8 the fixed part plus the DAC carry exactly the nominal
       current.
     - The tester's offset_before_mv and gain_error_before_pct figures at
       tt; the trim_gain_dc bench at g = 0, 8 and 15.
   * - 3
     - With a 20 uA second-stage sink the output device carried 30 uA at
       code 0 and the phase margin fell to 36 to 57 degrees. Sized at
       150 uA, its gate had to sit at 0.11 V at ss, -10 C, 1.6 V.
     - high
     - Sink of about 50 uA, gamma of 2 held at the code-0 current, Rz of at
       least 1/gm6 at code 0, VSG6 of at most 1.3 V at 180 uA.
     - Rows phase_margin_code0 and phase_margin_code255 (loop bench) at every
       corner; the buffer_op bench prints vsg6_code255_v and
       first_stage_low_v, and doc/buffer_sizing.md records VSG6 at the
       three corners.
   * - 4
     - With pfet_01v8 cascodes, pcas had to sit near -0.05 V at ss, -10 C,
       1.6 V, so the mirrors went into triode when cold.
     - high
     - pfet_01v8_lvt cascodes with a replica-made pcas.
     - The bias_gen_op bench prints pcas and headroom_mv. Its runs at
       ss, -10 C, 1.6 V and at 1.55 V (signoff sim with --at vdd=1.55) are
       recorded in doc/notes/bias_gen.md; the offset row at ss.
   * - 5
     - A full-scale step pulled sum down to about 0.3 V at ss, -10 C, 1.6 V,
       below the 0.45 V the unit stack needs, and the kicked sink gate line
       added a tail of about 1.3 us.
     - medium
     - Hold sum above 0.45 V through the step inside the buffer, and
       decouple the array gate lines.
     - Rows settling_rise and settling_fall; the settling bench prints
       sum_min_v and ng_excursion_mv.
   * - 6
     - At 30 dB to 45 dB of bias OTA gain, the 0.25 V move of pbias between
       the trim point and the corners became 0.3 % to 1.6 % of gain error.
     - medium
     - Bias OTA gain of 55 dB or more.
     - The bias_gen_op bench prints ota_gain_db; the project's row
       bias_ota_gain holds it at every corner.
   * - 7
     - The tester's CPU budget was off by four: 120 mismatch runs of 30 s are
       60 CPU-minutes.
     - medium
     - One DC sweep a run, supply and temperature changed once, 60
       CPU-minutes budgeted.
     - The tester prints cpu_s for every run; the README records one sample
       at ss and the wall time of the CI run.
   * - 8
     - A 127-unit MSB made codes 127 and 128 equal, so the planted fault hung
       on solver noise, and one short segment of a long Rf stayed within the
       gain trim's reach.
     - medium
     - MSB fault at 126 units (-1 LSB), Rf and Rb of 16 segments each,
       monotonic defined as every step strictly positive.
     - The fault msb_126_units; tcltest cases monotonic-zero-step and
       monotonic-negative-step. The Rf fault is still to come with the model.
   * - 9
     - A dead or reversed trim DAC passed every row, since nominal parts trim
       to code 8 and the mismatch row judges only linearity. A reversed
       offset DAC turns +6 mV into +12 mV.
     - high
     - The tester measures every step of both trim DACs on every part, and a
       mismatch sample counts as trimmed only with its offset, gain error
       and trim reach within limits.
     - The project's rows trim_steps (every corner) and mismatch_trimmed
       (40 samples at ss); tcltest cases offset-steps-reversed,
       offset-steps-dead, gain-steps-reversed and trimmed-pass.
   * - 10
     - A generator that never starts leaves out at 0 V, which is then its
       own final value, and the start-up row read 0 us.
     - high
     - The start-up reference is the live output at code 255, which must lie
       within 50 mV of 1.2 V, and the ramp must reach it.
     - The startup bench prints live_ok, and the project's row startup_live
       holds it at every corner.

Review of the landed macro
--------------------------

The macro as landed in commit bc87be9 was reviewed against its netlists, its
benches and the records of its CI run. Each finding below names the case
that fails, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 11
     - Rb, Rf and Rz were res_high_po at W = 2 um, a width that the kit's
       layout generator does not draw and that LVS cannot match, so the
       buffer's layout could never match its schematic.
     - high
     - Every such segment is res_high_po_2p85 at L = 26.16 um (the same
       resistance under the continuous models), and the clamp divider is
       the named res_high_po_0p69 at the same L. Rb = Rf, 16 segments each.
     - netgen comparisons of every redrawn netlist with the old one
       (doc/notes/schematics.md); the block benches at three corners; the
       buffer's LVS match in signoff/buffer.toml.
   * - 12
     - The leaf schematics were typed out by a writer library: devices on a
       grid joined by labels, with no visible stage, so no reviewer could
       read them.
     - medium
     - Each leaf is redrawn in xschem with wires, stages, supplies at top and
       bottom and a reason beside every device; repeated devices are vector
       instances. The writer library is gone.
     - netgen: every new netlist matches the old one device for device
       (doc/notes/schematics.md).
   * - 13
     - Gain trim without enough reach: over 40 samples the gain error before
       trim spread from -2.45 % to +2.26 %, and a part beyond the reach
       stays up to 0.5 % off. The codes were computed from nominal steps.
     - high
     - The tester takes both codes from the sweeps it measures on each part
       (the code whose output lies nearest the target), so unequal steps
       cost nothing, and a target more than half an end step beyond the
       sweep counts as out of reach. With four mirror units in the array
       reference copy, 299 of 300 transistor samples and 99.56 % of 10,000
       model parts lay inside both reaches, short of 99.7 %. The copy now
       has eight units of the same geometry (8 uA into 102 sink copies, so
       no ratio moved), and trim_gain's diode four units instead of eight,
       so that its step stays 0.39 %. The gain sigma before trim fell from
       1.09 % to 0.94 % on the model and from 1.005 % to 0.892 % on 300
       transistor samples, 99.87 % of model parts lie inside both reaches,
       and the gate line starts up in 10.5 us instead of 19.4 us at
       ss_70C_1v60. The first 300-sample transistor record held one part
       out of reach, on the offset side by 0.012 mV; with a second draw of
       300 samples, 599 of 600 parts (99.83 %) lie inside both reaches.
       A second draw of the tester's 40 samples met every mismatch row at
       1.6 V and 1.55 V (doc/notes/mismatch_records.md).
     - tcltest cases choose-* and nearest-unequal-* (unequal steps in both
       orders); the records of 300 samples of trim_reach and of 10,000
       model parts (doc/notes/mismatch_records.md,
       doc/notes/model_records.md).
   * - 14
     - DNL was judged only on parts without mismatch. Over 300 samples of
       the array with sum held, the carries stayed within 0.5 LSB in 94.7 %
       of parts (sigma of the DNL at code 128 0.256 LSB), because the unit
       sink of W = 0.5 um, L = 20 um has a current sigma of 1.65 %.
     - high
     - A project row holds the tester's DNL over the 40 mismatch samples.
       A sink of two series halves of W = 1 um, L = 20 um (0.86 % sigma)
       put all 300 samples within 0.5 LSB, and its start-up stays within
       20 us at every crossing (19.4 us at worst). With the drawn cells
       extracted it stalled KLU in the tester at ff until the tester gave
       every node 1 fS to ground (rshunt); it landed at the fourth attempt.
     - Row dnl_mismatch (40 samples at ss_m10C_1v60); the records of 300
       samples of array_dnl with both sinks (doc/notes/mismatch_records.md).
   * - 15
     - The buffer's sizing note gave M6 1.3 V of gate drive and said the
       clamp's leakage is trimmed with the offset. M2C holds n1 above 0.54 V
       with gain, so VSG6 reaches 1.06 V at ss, -10 C, 1.6 V, and the trim
       at 27 C sees 9.3 nA of the 21.4 nA at ff, 70 C.
     - low
     - The note gives both figures and the 0.53 mV left after trim.
     - buffer_op, which now prints the first stage's floor with and without
       gain, at three corners and at ff, 27 C, 1.8 V.
   * - 16
     - The block benches' bias stand-ins set pcas 0.58 V (buffer benches)
       and 0.28 V (array-side benches) below what bias_gen makes. At fs,
       -10 C, 1.6 V the buffer's bias cascodes M12 and M13 read 1.2 mV out
       of saturation, which the real bias does not do.
     - medium
     - Both stand-ins make pcas from an lvt diode of W = 1 um, L = 4 um
       carrying one unit's current, as bias_gen does (0.947 V against
       0.944 V at tt).
     - buffer_op, buffer_ac, buffer_step and the array-side benches rerun at
       three corners and at the crossings (doc/crossings.md).
   * - 17
     - Crossings of the specification's ranges beyond the three corners were
       neither run nor listed, and a tester run cost 139 s to 218 s of CPU.
     - medium
     - make crossings runs every block bench at ten crossings and the macro
       benches at the two worst. The tester's truncation tolerance cut a
       third of its transient's iterations, but the longer gain holds and
       the extracted trim DACs took it back (193 s to 235 s a run in CI),
       so the cost stays open in signoff/pending.
     - doc/crossings.md; doc/notes/tester.md; the tester's cpu_s in CI.
   * - 18
     - The output noise of an electrode-bias source was never looked at. The
       datasheet's noise bench put 26 uV rms to 54 uV rms from 0.5 Hz to
       150 Hz at the output, 3.5 uV/sqrt(Hz) to 7.3 uV/sqrt(Hz) at 10 Hz,
       mostly flicker noise of the bias OTA's NMOS sinks and of the array
       reference's PMOS copies; the poly resistors give under 30 nV/sqrt(Hz).
       With the eight-unit reference copy of finding 13 it reads 21 uV rms
       to 43 uV rms and 2.8 uV/sqrt(Hz) to 5.8 uV/sqrt(Hz) (make datasheet
       of 2026-12-26).
     - medium
     - Not fixed. The specification sets no noise limit, and the datasheet
       states the figures so that an integrator can filter the output or
       ask for a lower-noise variant (larger mirror and OTA devices, which
       also narrows the untrimmed spread of finding 13).
     - benches/datasheet/noise.sp at three corners (doc/datasheet_benches.md).

Review of the drawn core
------------------------

The macro with the buffer and both trim DACs drawn and extracted, its model
and its datasheet were reviewed at commit bbe0ced, with a clean CI run, a
tester run on grouped scratch netlists, a load-scaling probe of ngspice, a
mismatch probe of grouped against separate sinks and a held-out mismatch
draw.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 19
     - The tester's budget was recorded as out of reach, but most of its
       cost was the load of about 1,900 kit instances, which grows about as
       the square of their number. A run took 216 s to 293 s of CPU in CI.
     - high
     - Each bit of the array and each group of identical copies in
       array_bias is one instance with mult = m = count. A tester run at
       ss_m10C_1v60 took 38 s against 307 s, with the two transfers within
       1.0 uV at every code.
     - The tester's cpu_s (32.6 s to 49.9 s in the CI run of commit
       d075827); the comparison in doc/notes/dac_array.md; that CI run's
       550 s and 61.0 CPU-minutes.
   * - 20
     - The tester's agreement was judged against an earlier sweep that was
       itself 0.0148 LSB from the settled transfer at ff.
     - low
     - Judge against the settled transfer (6 us holds), within 0.01 LSB at
       every code. With the redrawn cells, 1.5 us holds left code 32 at ff
       0.0109 LSB off, so every code is now held 2 us.
     - The table in doc/notes/tester.md: 0.0018, 0.0020 and 0.0040 LSB at
       tt, ss and ff with 2 us holds.
   * - 21
     - The trim reaches were shown on too few parts. 599 of 600 bounded the
       share inside only above about 99.1 %, and one part lay 0.012 mV
       beyond the offset reach.
     - medium
     - A record of 1,000 samples. It held no part outside either reach,
       which bounds the share at 99.7 % at 95 % confidence, with 0.011 % of
       gain reach to spare in its worst part. Narrowing both spreads by
       larger pbias mirror units in every cell was not done.
     - The 1,000-sample record of trim_reach in
       doc/notes/mismatch_records.md.
   * - 22
     - Only one planted fault was in a circuit. rf_15_segments is a strap in
       the buffer's layout.
     - medium
     - The fault rb_15_segments builds Rb from 15 of its 16 segments in
       bias_gen's schematic, which moves rf_rb to 1.067.
     - The [[fault]] entry rb_15_segments, caught by rf_rb.
   * - 23
     - vref and vsum came from ideal sources in every bench, so the kickback
       of the input pairs never reached them.
     - low
     - Every bench, the tester and the model bench drive both pins through
       20 kOhm with 5 pF of decoupling, the chip's reference tap.
     - benches/reference.inc in every deck; the tester's transfer at ss
       moved by 0.00026 LSB.
   * - 24
     - The buffer's layout had no dummies at the ends of the input pair and
       the cascode rows, M3 and M4 were one finger each side by side, and the
       bias diode M8 sat at a row's edge.
     - medium
     - End dummies on the pair (tail), the cascodes (x1, x2) and the mirror
       (n2). The pair is AABBBBAA, M3 and M4 an ABBA of 8 um fingers
       (nf = 2), and M8 has its own diffusion between the M5 halves.
     - DRC, LVS, buffer_phase_margin and the fault input_pair_centroid in
       signoff/buffer.toml (doc/notes/buffer.md).
   * - 25
     - In some parts the trimmed offset moved with the supply. Samples 4 and
       24 moved by +1.19 mV and +0.61 mV from 1.6 V to 1.55 V, the other 38
       by under 0.16 mV. Bit 3's switch to sum in trim_offset, one minimum
       finger carrying eight half-units with vdd - 0.7 V of gate drive,
       saturated at ss, -10 C, 1.55 V, and the bit's cascode and sources
       left saturation after it (800 mV of drop in the worst of 300 block
       samples).
     - medium
     - Each bit's switch pair has 2^k fingers of W = 0.42 um, L = 0.5 um,
       one half-unit a finger. The worst drop over 300 samples at 1.55 V is
       8.6 mV, and leakage out of sum at ff, 70 C rises from 10 pA to 25 pA.
     - Row trim_offset_switch_drop (40 samples at 1.55 V) in
       signoff/trim_offset.toml; the tester's offset_shift_mv and the row
       offset_supply_shift over the 40 samples (doc/notes/trim_offset.md).
   * - 26
     - The README's first command, make, stopped on a fresh clone for want of
       the layouts and the compiled model, since CI ran only make test.
     - high
     - The default target draws the layouts and compiles the model before
       its tester run, and .ci/run runs make and then make test.
     - .ci/run on a clean clone.

The rest of the core drawn
--------------------------

bias_gen, halfscale_source, array_bias, bit_driver and the unit cell are drawn
by Magic Tcl scripts in layout/, each with a configuration of its own in
signoff/, and all but the unit cell are simulated extracted in every macro
bench. The matching that each drawn cell holds is listed first, then the
findings met while the cells were put back.

.. list-table::
   :header-rows: 1
   :widths: 14 26 40

   * - Cell
     - Devices
     - Placement
   * - buffer
     - input pair M1, M2 and cascodes
     - M1/M2 AABBBBAA in one diffusion between dummies on tail, the
       cascodes as ABBA halves between dummies (finding 24).
   * - buffer
     - load mirror M3, M4 and bias diode M8
     - M3/M4 ABBA of 8 um fingers between dummies on n2, M8 in a diffusion
       of its own between the M5 halves.
   * - buffer
     - Rf and Rz
     - Rf's 16 res_high_po_2p85 segments in one row with a dummy at each
       end, Rz beside them after a further dummy.
   * - bias_gen
     - Rb
     - 16 segments in one row with a dummy on vss at each end, the same
       segment, pitch and orientation as the buffer's Rf, since Rf/Rb sets
       the span.
   * - bias_gen
     - OTA input pair M1, M2
     - ABBA of single fingers of w = 7 um, L = 14 um in one diffusion, the
       end dummies on n3, where single-finger ABBA puts the drains.
   * - bias_gen
     - reference units MR0 to MR9 and cascodes MC0 to MC9
     - the units in one row between dummies on vdd, the cascodes directly
       above on the same centre line between dummies on xr.
   * - bias_gen
     - start-up MSU1, MSU2, MSD, MS
     - a row of their own above the matched rows. The fold and load
       devices are drawn as plain pairs without dummies.
   * - halfscale_source
     - nine whole copies, the fractional leg XMPF and their cascodes
     - one row of ten columns, each a copy above its cascode, with a dummy
       copy at each end. XMPF holds the sixth of the ten slots, five units
       to its left and four to its right, which puts the current-weighted
       centroid 0.08 um (0.014 of the pitch) from the row's centre. Nine
       whole units cannot sit exactly symmetric about one leg.
   * - array_bias
     - the 102 reference sink copies, both halves
     - 204 fingers of W = 1 um, L = 20 um in 17 rows of 12, every row
       vss nb1 ns1 nb1 vss with every gate on ng and symmetric about its
       centre, a dummy on vss at each row end and a dummy row above and
       below the block. All nb1 stripes meet on one trunk and all ns1
       stripes on another, so LVS merges them into the grouped schematic
       devices.
   * - array_bias
     - the 102 cascodes MN2
     - one row of 102 fingers on ns1 aref ns1 with a dummy at each end.
   * - array_bias
     - mirror units MP1 (eight) and the replica's ninth MP9, cascodes MC1
     - the nine units in one row, the left dummy on vdd and the right one on
       pd9, since a lone ninth finger cannot share a drain stripe with the
       eight; MC1's eight cascodes in the row below between dummies on
       aref. MC9 is a finger of its own. The gate-line capacitors XC1 and
       XC2 have their bottom plates on vss.
   * - bit_driver
     - input and skewed output inverters
     - four inverter columns at the 10.3 um pitch of a unit row, with vss,
       on, vdd and off on met3 at the unit's track heights. Its rings overlap
       a row's first tile if the two abut, so an array leaves a gap.
   * - dac_unit
     - switch pair, cascode and both sink halves
     - a tile of 21.43 um by 10.3 um with sum, vdd, vss, ng, ncas, on and off
       on met3 tracks from edge to edge, vss shields between the switch lines
       and ng, ncas and sum, and the sink ring's sides on the tile's edges.
       It has no dummies; the matching is left to the array's placement,
       which is not drawn.
   * - trim_offset, trim_gain
     - binary sources and their diode banks
     - interleaved in one array or row with end dummies (doc/notes of each).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 27
     - The first copy-ratio rows compared extracted copies with schematic
       references. Magic writes no nrd or nrs, while every xschem netlist
       gives nrd = nrs = 0.29/W, and that alone makes a W = 4, L = 4 PMOS
       unit carry about 0.08 % less current. halfscale_source's ratio read
       1.0012 at ss against 1.0004 on its schematic and missed its 0.1 %
       limit.
     - medium
     - Benches that compare a drawn cell with a reference copy it from
       devices written as Magic writes them (the half-scale ratio, bias_gen's
       I_ref row, the model bench's rb), and array_bias's row takes its unit
       from the drawn dac_unit. bias_gen_iref's lower limit lost the 0.08 %
       it had carried. In the macro every PMOS copy of I_ref is extracted,
       so the difference cancels there. The array's schematic units against
       array_bias's extracted reference copies remain about 170 ppm apart,
       which is gain before trim.
     - halfscale_copy_ratio, bias_gen_iref and array_bias_copy_error in
       their configurations read what the schematics read (array_bias -7.5
       to 29.9 ppm against -197 to -164 ppm before); rf_rb reads 0.999999 at
       ss (model bench on the tree of commit ae56e58, against 0.99922 with
       nrd in the copy).
   * - 28
     - With seven cells extracted by signoff, every finger was its own kit
       instance: the tester's deck held 858 kit MOSFETs against 451, and a
       tester run at ss_m10C_1v60 took 71.5 s of CPU against 37.3 s, past
       the 60 s budget. array_bias alone holds 406 fingers.
     - high
     - Each drawn cell but the buffer is taken from signoff's extraction in
       its own configuration with every group of parallel fingers as one
       instance of mult = m = count (scripts/merge_parallel.tcl, make
       merged), as the schematics group their copies. The buffer stays on
       signoff's own extraction, since a given netlist must match its
       schematic and the planted layout fault rf_15_segments would then
       stop before rf_rb.
     - The tester at ss_m10C_1v60 without mismatch on the tree of commit
       3c9af1d: 350 kit MOSFETs, 25.3 s of CPU, both trim codes equal and
       every code within 0.1 uV of the unmerged run; signoff matches each
       merged netlist against its schematic in every macro run.
   * - 29
     - The row bias_ota_gain read the OTA's gain from device parameters by
       name, which the drawn bias_gen no longer has.
     - low
     - The row reads the OTA's gain inside its closed loop, pbias over
       vref - fb at 1 Hz (benches/blocks/bias_ota.sp). It includes the tail
       and bias branches that follow pbias, as the loop's error does, and
       reads higher than the held-bias figure (88.1 dB against 65.9 dB at
       ss on the schematic, benches/design.toml on the tree of commit
       23853ab), so the 55 dB limit now has more margin. The
       held-bias figure stays on the schematic in bias_gen_op
       (benches/design.toml).
     - bias_ota_gain at the three corners (89.6 dB at ss on the tree of
       commit ae56e58).
   * - 30
     - The bias loop's phase margin fell from 69.4 to 65.1 degrees at ss
       with bias_gen extracted. The extracted wiring on n3, n4 and nd adds
       a pole (without it the margin is 67.8 degrees in a scratch run on the
       layout of commit 842c169, doc/notes/bias_gen.md),
       and fb's wiring takes about another degree.
     - low
     - Not changed. The row bias_stability holds 60 degrees, and the margin
       is recorded at the two worst crossings in doc/crossings.md.
     - bias_stability at every corner.
   * - 31
     - bias_gen's schematic held 0.3 pF of estimated wire load on pbias and
       on pcas, which LVS refuses as ideal elements.
     - low
     - Both capacitors are gone from the drawing. The extraction of the
       layout of commit e3ee95e gives 328 fF on pbias and 91 fF on pcas.
     - signoff/bias_gen.toml (LVS, its own row bias_gen_iref).
   * - 32
     - The Rb fault was a slip in bias_gen's schematic only.
     - medium
     - tests/faults/rb_15_segments.patch leaves segment 16 out of the chain
       in the schematic and in the layout script alike, so LVS still
       matches and the rows must catch it.
     - The fault rb_15_segments, caught by rf_rb (1.0667 at tt in a scratch
       copy of commit ae56e58).
   * - 33
     - Tiled from the drawn unit, the array's on and off tracks coupled onto
       ng and ncas, and the rising step settled in 5.62 us.
     - high
     - Track order with vss shields (doc/notes/dac_unit.md).
     - settling_rise_tiled in signoff/tiled_array.toml.
