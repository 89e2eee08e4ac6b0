# Production tester

The tester trims and tests one part in one ngspice session, which it drives over a pipe. Its arithmetic is in tester/trim.tcl, its sequence in tester/run_tester.tcl, and the deck and the trim schedule in tester/macro.tcl, which the model bench shares. Moving them there left the tester's deck, its commands and its transfer.txt at tt_27C_1v80 byte for byte the same (two direct runs on one netlist, 2026-12-25). The README gives the sequence and the measured run times.

## Design failures

The figures below come from runs of the earlier versions that they describe, made in earlier sessions; those versions are no longer in the tree and were not run again. The run times were read on a shared machine.

The first tester swept the 256 codes as one DC analysis, each point starting from the last. At tt every point needed gmin stepping, at 800 to 2,500 Newton iterations a code, and one run had not finished after 10 minutes. Raising itl2 to 400, tighter or looser tolerances, rshunt, KLU, removing the clamp on sum, ideal bit drivers and nf = 1 devices in the buffer did not help. With the buffer replaced by an ideal amplifier, with the array's sum held by a source, or with the array replaced by an ideal current, the same sweep converged from point to point. The trouble is therefore the real buffer's loop meeting a switch that flips, where the first Newton steps put a large current into sum. The fix was to step the codes in a transient with 20 ns edges, which converges at every time point and reads each code 1.5 us after its edge. Its outputs at codes 100 and 101 agreed with DC operating points to within 1 uV.

The transient tester then took 253 s of CPU at tt. KLU halved that to 127 s with the same figures, so the tester's deck uses it (it runs no .noise, which KLU breaks). That is still four times the plan's 30 s, and the miss is listed in signoff/pending. Before KLU, longer edges with shorter holds and larger time steps (100 ns edges, 1.0 us holds and 500 ns steps, or 200 ns, 1.2 us and 1 us) took 226 s and 322 s, and left the gain trim's steps less settled.

## Cost of a run

The figures in this section come from runs of 2026-12-25 on the leaf netlists of commit bc87be9. The tester of bc87be9 and the tester of commit 0be887e were each run once at tt_27C_1v80, ss_m10C_1v60 and ff_70C_1v98 with `signoff sim`, three runs at a time on 8 cores; the experiments over 20 codes ran the ss deck of those runs directly in ngspice, up to five at a time.

| Part of a run at ss_m10C_1v60 | CPU | Source |
|---|---|---|
| Reading and expanding the deck | 39 s (see the correction below) | `ngspice -b` on the tester's deck with nothing to run |
| Operating point at the start of each of the two transients | 2.4 s, 872 Newton iterations with dynamic gmin stepping | ngspice `rusage all` on the tester's deck |
| One code of the transient (1.5 us hold, 20 ns edge) | 23 time points, 107 iterations, about 0.3 s | codes 0 to 19 |

An iteration takes about 2.8 ms alone, and 80 % of that is device evaluation (matrix load), so the cost follows the iteration count. After each edge the solver restarts near 1 ns and doubles its step up to the 300 ns limit, which takes eight to ten time points a code.

Over codes 0 to 19 at ss, against the tester of bc87be9 (2,130 iterations):

| Variant | Iterations | Largest change of a reading |
|---|---|---|
| trtol = 20 | 1,313 | 0.0004 LSB |
| trtol = 50 | 1,251 | 0.0003 LSB |
| trtol = 50, 500 ns step limit | 1,187 | 0.0011 LSB |
| trtol = 50, Gear integration | 1,130 | 0.0007 LSB |
| 1.0 us holds | 2,177 | 0.0037 LSB |
| 100 ns or 200 ns edges | 1,907 to 1,381 | 0.0006 LSB |
| device bypass | 2,130, at 62 % of the time | 0.014 LSB |
| edges from a B-source pwl, without breakpoints | 5,978 | 65 LSB (wrong) |

Codes 0 to 19 hold no major carry. Around the carries at ff_70C_1v98 (codes 62 to 65 and 126 to 129, against 20 us holds as the settled value), trtol = 50 moved the reading at code 64 by 0.105 LSB, and trtol = 20 by 0.008 LSB. At ff the outputs are still settling at the end of a 1.5 us hold, by up to 0.015 LSB, so a looser tolerance changes the readings by an amount that does not fall steadily with the tolerance: over all 256 codes at ff, trtol = 12, 10 and 8 moved the readings by at most 0.011, 0.0101 and 0.018 LSB. The tester uses trtol = 10.

A DC sweep was tried again. Every point of a sweep over the code, and every point of a sweep over a source that reaches nothing, starts dynamic gmin stepping (about 800 iterations a point), so even an unchanged circuit does not converge from its own solution; itl2 = 3000, reltol = 1e-4, abstol = 1e-10, gmin and rshunt did not change that. In bias_gen_op alone the start-up pull-down on pbias (XMS, off at 3 mV of gate drive) is enough to cause it: without it every point converges in 8 iterations. The whole macro without XMS still needs gmin stepping at every point, so the buffer's loop, as the earlier attempt found, causes it too.

Edges of 200 ns instead of 20 ns were tried on the whole transfer on 2026-12-25 (`signoff sim` on the tree of commit aa7b6c1 with only the edge changed, one run at each corner, three at a time with two other simulations on the machine). The readings stayed within 0.0033, 0.0036 and 0.0066 LSB of the CI run of commit dd78e5b at tt, ss and ff, but a run took 216 s, 167 s and 217 s of CPU against 195 s, 193 s and 211 s in that CI run, so the longer edge saves too little to tell from the load, and the tester keeps 20 ns.

### Loading the deck, measured again

The load figure that this note first gave (4.2 s, read from ngspice's `rusage all` on 2026-12-25) was wrong. On 2026-12-26 the tester's deck of the CI run of commit 698ac47 at ss_m10C_1v60, with a control section that only prints `rusage all`, took 39.0 s of user time under `/usr/bin/time` and 1.8 GB, with the machine otherwise idle. ngspice reported 39.8 s of subcircuit and parameter expansion. The same deck with the schematic buffer and trim DACs in place of the extracted ones took 43.3 s, and a deck with the same header and a single nfet_01v8 took 0.16 s. The load therefore grows with the number of kit device instances (about 1,750, some 23 ms each), each of which expands its own copy of its device's 40 to 48 model bins. It is fixed by the kit's model files and the design's device count, not by the tester.

A whole tester run at ss_m10C_1v60 took 175 s of CPU alone (`signoff sim signoff/barrel_trim.toml tester --corner ss_m10C_1v60 --samples 0` on the tree of commit 1dc0265, 2026-12-26 at 03:10, nothing else running), so the analyses took about 135 s. The same command on commit aa1b604, whose array reference holds 153 more devices, took 254 s alone at 05:33. The machine's speed varies over a day, though: the load-only deck above took 63 s of CPU at 05:38, against 39 s at 02:55, and run side by side at 05:40 the decks of the two commits loaded in 74 s and 84 s. CPU times from different hours are therefore comparable only to about a factor of 1.6.

### Attempts of 2026-12-26

All runs below used the nominal tester deck of the CI run of commit 698ac47 at ss_m10C_1v60, changed as described and run directly with `ngspice -b`, up to five at a time. Iterations are ngspice's transient or total iteration counts.

A DC sweep was taken up again to find why every point falls back to gmin stepping. Sweeping a source that reaches nothing, with the trim codes and the code held, still needed gmin stepping at three of four points with KLU, without KLU, and with the pin sources replaced by plain DC sources. With the schematic buffer and trim DACs in place of the extracted ones, the same sweep converged from point to point, and a deck of bias_gen and the extracted buffer alone failed as the whole macro did. Removing the extracted capacitors, the dummy devices or the junction areas changed nothing. Writing the buffer's 45 MOSFET fingers whose drain and source Magic had extracted in the opposite order to the schematic's in the schematic's order (their junction areas left as extracted, which moved the output by 0.2 uV) made the sweep converge from point to point. A single nfet_01v8 with drain and source swapped, in a DC sweep of a source that reaches nothing, stopped 0.45 mV away at two points (1.297201 V against 1.297653 V), inside the default Newton tolerance (reltol = 1e-3), where the device in the usual order stopped at the same value every time; with reltol = 1e-6 both orders read 1.297653 V at every point. Devices in reverse mode therefore make the sweep's Newton steps converge less readily, and the extracted cells hold many. Even with the schematic cells, a sweep over the code in whole steps fell back to gmin stepping at 64 of 256 codes and took 63,414 iterations and 199 s, more than the transient. The DC sweep stays out of the tester.

Edges were tried once more over 40 codes (0 to 23 and 120 to 135) with 1.5 us periods. Against 3,849 transient iterations for the tester's 20 ns edges, edges of 200 ns took 5,537, edges of 500 ns took 8,658, and 1 us edges with 2 us periods took 10,468. A staircase made by behavioural sources from a ramp, which leaves one breakpoint a code instead of two, took 7,693. Slow edges make the switch transitions themselves slow, and the solver spends more iterations in them than it saves after the breakpoints. The tester keeps 20 ns edges.

### Why the budget looked out of reach

This section holds for the netlists up to commit bbe0ced, in which every unit and every mirror copy was its own instance. The grouping described under Cost with the grouped array removed the load that it treats as fixed.


A run must load the deck (39 s alone) and step 256 codes. The 20 ns edge is the cheapest edge found, at about 96 iterations a code, and an iteration costs about 3 ms, so the transfer alone needs about 75 s. Every other route tried (DC sweeps with and without KLU, gmin, rshunt and larger iteration limits, looser truncation tolerances, device bypass, Gear integration, shorter holds, longer edges) either does not converge, changes the readings by more than 0.01 LSB or costs more. The budget of 60 s alone is therefore not reachable with ngspice and the kit's model files on this design, and the best figure stays in signoff/pending. CI runs the tester 83 times (three corners, 40 samples at 1.6 V and 40 at 1.55 V); the loads alone cost 54 CPU-minutes at the idle rate and more with eight runs at once, which leaves too little of the 120 CPU-minutes for the analyses.

### Agreement with the earlier sweep

Each tester read all 256 codes once at each corner, on the same netlists with the same trim codes (8 and 8). A third run with 6 us holds (the tester of bc87be9 otherwise) gives the settled transfer.

| Corner | trtol = 10 against bc87be9 | bc87be9 against settled | trtol = 10 against settled | CPU, bc87be9 / trtol = 10 |
|---|---|---|---|---|
| tt_27C_1v80 | 0.0026 LSB (code 160) | 0.0055 LSB | 0.0035 LSB | 173.8 s / 113.7 s |
| ss_m10C_1v60 | 0.0033 LSB (code 224) | 0.0032 LSB | 0.0050 LSB | 165.1 s / 113.0 s |
| ff_70C_1v98 | 0.0101 LSB (code 184) | 0.0148 LSB | 0.0088 LSB | 201.8 s / 123.1 s |

At ff the new sweep misses the 0.01 LSB agreement by 0.0001 LSB at one code. There the earlier sweep is itself 0.0148 LSB from the settled transfer and the new one 0.0088 LSB, so the difference is the settling tail at the end of the hold, which both sweeps read. The comparison with the settled transfer under Agreement with the settled transfer replaces this one.

The CPU times are the tester's cpu_s with three or more runs on the machine: the new sweep took a third less CPU a run than the earlier one. The longer gain holds and the extracted trim DACs added later bring a run back to 193 s to 235 s in the CI run of d19e374. The budget of 60 s alone at ss_m10C_1v60 is not met; signoff/pending gives the figures.

### Holds of the trim sweeps

A gain code changes the current of the array's reference branch, and the gate line ng, which carried the gates of 306 sinks in bc87be9 (357 since the reference copy was doubled), follows it with a time constant of about a microsecond. Read 1.5 us after each edge, the gain sweep of bc87be9 lagged: its smallest gain step was 0.88 of the largest at ss (tester run on bc87be9's netlists, above). With a sink of four times the gate area, which was tried and taken out again (doc/notes/dac_array.md), the lag reached a whole step, the tester chose a gain code one step off and the part ended at +0.37 % of gain error at tt. The tester therefore reads each gain point 10 us after its edge and the first one 20 us after the full-scale step. With that sink the steps were then 3.94 mV to 3.95 mV from the first, and the gain error after trim was -0.025 % at tt and -0.100 % at ss (signoff sim runs of 2026-12-25). The offset sweep and the transfer keep the short hold of every code (1.5 us then, 2 us since the agreement below), since neither moves ng. Settled holds cost little, because the solver takes its longest steps there.

### KLU's pivot tolerance

At ff, 27 C, 1.8 V, KLU at its default pivot tolerance stalled the Newton iterations after the tester's full-scale step on some device orders of the netlists: 8,824 transient iterations to 25 us against 1,704 with ngspice's own sparse solver, on a settled waveform, so a run did not finish in 10 minutes. The same stall hit the extracted trim_offset (12,853 iterations to 25.5 us) and a unit sink of two halves. With `.option pivrel=0.1` KLU took 1,704, 1,738 and 1,831 iterations on those decks, and the tester sets it. Without KLU a run cost about 2.5 times the CPU time (282 s to 320 s with several runs on the machine), with readings equal to those with KLU to the last figure of the agreement table above.

The unit sink of two series halves stalls KLU even at a pivot tolerance of 0.1 once the buffer and both trim DACs are extracted: 35,966 transient iterations up to 28.3 us of the trim point at ff_70C_1v98, with the node sum jittering by several millivolts, against 1,904 iterations and a smooth waveform with ngspice's own sparse solver. A pivot tolerance of 1, Gear integration and the default truncation tolerance did not help. A shunt of 1 fS from every node to ground (rshunt = 1e15) did: 1,904 iterations with KLU, and the single-sink deck's readings moved by 0.03 uV (1 pS moved them by 30 uV). The tester and the model bench set it (direct ngspice runs of that deck, 2026-12-25, doc/notes/dac_array.md).

## Cost with the grouped array

Since each bit of the array and each group of copies in array_bias became one instance with mult = m = count (doc/notes/dac_array.md), the tester's deck holds 451 kit MOSFET instances instead of about 1,900 (counted in the CI run of commit 53cabdb, 278 of them in the extracted buffer and trim DACs). A tester run at ss_m10C_1v60 (`signoff sim signoff/barrel_trim.toml tester --corner ss_m10C_1v60 --samples 0`, 2026-12-26, with two or three other simulations on the machine) took 38.1 s of CPU on the tree of commit 9147f71, against 307 s on the tree of commit bbe0ced in a run beside it, and the two transfers agreed within 1.0 uV at every code. With the reference taps of commit 42bc937 a run took 29.2 s and its transfer moved by at most 0.00026 LSB. In the CI run of commit 53cabdb, with up to eight runs at once on 8 cores, a tester run took 28.3 s to 40.6 s of CPU (median 31.6 s over 83 runs, 29.6 s at ss_m10C_1v60 without mismatch), and `make` and `make test` together took 477 s of wall time and 51.9 CPU-minutes. With 2 us holds (below), the CI run of commit d075827 took 32.6 s to 49.9 s a tester run (median 36.8 s, 37.3 s at ss_m10C_1v60 without mismatch) and 550 s and 61.0 CPU-minutes in all. No run was timed with the machine otherwise idle, but every run above had other simulations beside it, so the budgets of 60 s a run alone at ss_m10C_1v60 and of 120 CPU-minutes and 20 minutes for CI are met.

## Cost with the whole core drawn

Every extracted finger is a kit instance of its own. With bias_gen, halfscale_source, array_bias and bit_driver extracted beside the buffer and both trim DACs, the tester's deck at ss_m10C_1v60 held 858 kit MOSFET instances against 451 in the CI run of commit d075827 (array_bias alone draws 406 fingers, 68 of them dummies), and a tester run took 71.5 s of CPU (`signoff sim signoff/barrel_trim.toml tester --corner ss_m10C_1v60 --samples 0` on the tree of commit ecdff10 with the four layout keys, machine otherwise idle). On the deck of a run made just before, with bias_gen still a schematic (850 instances), loading took 7.9 s and the first operating point 3.4 s (direct ngspice runs of that deck); the rest is the two transients, whose cost follows the instance count.

The macro's configuration therefore takes each drawn cell but the buffer as signoff's extraction in the cell's own configuration with every group of parallel fingers written as one instance of mult = m = count (scripts/merge_parallel.tcl, `make merged`). Parallel here means the same model, w, l, gate and body with drain and source on the same two nets in either order. Junction areas and perimeters are summed on each net and shared out evenly, and every capacitor passes through, so each net keeps its totals. The kit scales an instance's mismatch draw by 1/sqrt(l w mult), so the merged instance keeps the distribution of its fingers, as the schematics' grouped copies do. signoff matches each merged netlist against its schematic in every macro run. The buffer stays on signoff's own extraction, because a given netlist must match its schematic, and the planted layout fault rf_15_segments (a metal strap across one Rf segment) would then stop before the row rf_rb that must catch it.

| Deck at ss_m10C_1v60, no mismatch | Kit MOSFET instances | CPU of a tester run (s) |
|---|---|---|
| CI run of commit d075827, three cells extracted | 451 | 37.3 (in CI) |
| seven cells from signoff's extraction, tree of commit ecdff10 | 858 | 71.5 |
| six merged and the buffer from signoff's extraction, tree of commit 3c9af1d | 350 | 25.3 |

The merged run chose the same trim codes (8 and 8) and read every code of its transfer within 0.1 uV (0.00003 LSB) of the run on signoff's extraction. The counts are the expanded kit MOSFETs of each run's deck, every subcircuit instance counted with its devices.

## Agreement with the settled transfer

The tester reads each code 2 us after its edge. Its transfer is compared with that of a scratch copy of the tester whose holds are 6 us, which gives the settled transfer, at each corner (`signoff sim signoff/barrel_trim.toml tester --corner CORNER --samples 0`, one run of each at each corner, 2026-12-26, up to five at a time). Every run read trim codes 8 and 8.

| Corner | 1.5 us holds, tree of ba37fa0 | 1.5 us holds, CI run of 53cabdb | 2 us holds, tree of the commit that set them |
|---|---|---|---|
| tt_27C_1v80 | 0.0048 LSB (code 64) | 0.0046 LSB (code 128) | 0.0018 LSB (code 192) |
| ss_m10C_1v60 | 0.0036 LSB (code 64) | 0.0027 LSB (code 64) | 0.0020 LSB (code 128) |
| ff_70C_1v98 | 0.0071 LSB (code 160) | 0.0109 LSB (code 32) | 0.0040 LSB (code 192) |

The figures are the largest abs(tester - settled) over the 256 codes, each against a settled run on the same netlists. With 2 us holds every code agrees with the settled transfer within 0.01 LSB at every corner, and a run took 30.3 s to 34.1 s of CPU with two other runs on the machine, about what a run with 1.5 us holds took in CI.

### Design failure

With 1.5 us holds the tester agreed within 0.0071 LSB on the tree of commit ba37fa0, but after the buffer's rows and trim_offset's switches were redrawn, code 32 at ff_70C_1v98 read 0.0109 LSB from the settled transfer in the CI run of commit 53cabdb. Cause: the settling tail after the carry into bit 5, which 1.5 us leaves unfinished at ff. Which of the redrawn cells lengthened it was not traced. Fix: holds of 2 us, which settle every code within 0.0040 LSB and cost no measurable CPU time, because the solver takes its longest steps in the settled part of a hold.

## Supply sag after the transfer

After the 256 codes the tester sets code 0 again, reads it after 10 us at the corner's supply, then ramps the supply to 1.55 V in 1 us and reads code 0 once more 9 us later. offset_shift_mv is the second reading less the first, the move of the trimmed offset when the battery sags to 1.55 V. At ss_m10C_1v60 without mismatch it read -0.0056 mV (signoff sim of the tester, 2026-12-26, on the tree of commit ba37fa0 with this change). In the CI run of commit 53cabdb the 40 samples at 1.6 V read -0.053 mV to +0.085 mV. The same 40 samples run at 1.55 V, where the ramp ends where it starts and has nothing to move, read -0.065 mV to +0.077 mV, so the figure resolves about 0.08 mV. Both readings follow the 255 to 0 step by 10 us and 20 us, and the source of that spread between them was not traced.
