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
