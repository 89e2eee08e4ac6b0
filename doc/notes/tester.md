# Production tester

The tester trims and tests one part in one ngspice session, which it drives over a pipe. Its arithmetic is in tester/trim.tcl and its sequence in tester/run_tester.tcl. The README gives the sequence and the measured run times.

## Design failures

The figures below come from runs of the earlier versions that they describe, made in earlier sessions; those versions are no longer in the tree and were not run again. The run times were read on a shared machine.

The first tester swept the 256 codes as one DC analysis, each point starting from the last. At tt every point needed gmin stepping, at 800 to 2,500 Newton iterations a code, and one run had not finished after 10 minutes. Raising itl2 to 400, tighter or looser tolerances, rshunt, KLU, removing the clamp on sum, ideal bit drivers and nf = 1 devices in the buffer did not help. With the buffer replaced by an ideal amplifier, with the array's sum held by a source, or with the array replaced by an ideal current, the same sweep converged from point to point. The trouble is therefore the real buffer's loop meeting a switch that flips, where the first Newton steps put a large current into sum. The fix was to step the codes in a transient with 20 ns edges, which converges at every time point and reads each code 1.5 us after its edge. Its outputs at codes 100 and 101 agreed with DC operating points to within 1 uV.

The transient tester then took 253 s of CPU at tt. KLU halved that to 127 s with the same figures, so the tester's deck uses it (it runs no .noise, which KLU breaks). That is still four times the plan's 30 s, and the miss is listed in signoff/pending. Before KLU, longer edges with shorter holds and larger time steps (100 ns edges, 1.0 us holds and 500 ns steps, or 200 ns, 1.2 us and 1 us) took 226 s and 322 s, and left the gain trim's steps less settled.
