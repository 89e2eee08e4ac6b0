# Unit array

The array holds 255 current units that pull from the summing node. Each unit (dac_unit) is an nfet_01v8 sink of two series halves of W = 1 um and L = 20 um (the W/L of one W = 0.5 um, L = 20 um device with four times its gate), an nfet_01v8 cascode of W = 0.5 um and L = 1 um, and a differential nfet_01v8 switch pair. The switch with gate on connects the cascode drain to sum, and the switch with gate off connects it to vdd, so the unit current is the same in both states and no code-dependent current reaches vsum or vref. Bit k steers 2^k units, which are one instance of dac_unit with the parameter units = 2^k. Every device of the cell passes it to mult and m, and the kit scales each instance's mismatch draw by 1/sqrt(l w mult), so a bit carries the current spread of its 2^k separate units.

One unit carries I_u = 78.43 nA, so the sink runs in moderate inversion with a VDSAT of about 0.16 V. A single sink of W = 0.5 um, L = 20 um (10 um^2) spread by 1.65 % of current sigma a unit at ss_m10C_1v60, more than the 1.1 % that its area suggests, since the kit's mismatch model weighs narrow devices more. The DNL at the major carry is the difference of 128 and 127 units, so its sigma is sqrt(255) times the unit's. The two halves (40 um^2) bring the unit to 0.86 % and the DNL at code 128 to 0.118 LSB of sigma, and 300 of 300 samples of array_dnl kept the carries into bits 6 and 7 within 0.5 LSB (doc/notes/mismatch_records.md). The kit bins nfet_01v8 only up to L = 20 um, so the longer device is two in series.

The price is the gate line: ng carries about 120 pF of sink gate (255 units and 102 reference copies), which the array's reference current of 8 uA charges at start-up. With the earlier four-unit reference copy (4 uA into 51 copies) start-up took 18.0 us at ss_m10C_1v60 and 19.4 us at the worst crossing, ss_70C_1v60 (doc/crossings.md), against the limit of 20 us. With the eight-unit copy it took 10.5 us at ss_70C_1v60 (`signoff sim benches/design.toml startup --corner ss_70C_1v60` on the netlists of commit 0b0d72c, 2026-12-26). The tester reads each gain point 10 us after its edge (doc/notes/tester.md).

## Array bias

array_bias copies I_ref through eight PMOS mirror units (pfet_01v8 W = 4 um, L = 4 um with pfet_01v8_lvt cascodes W = 4 um, L = 1 um) into node aref, which carries 8.0 uA at the neutral gain trim code. A hundred and two copies of the unit sink (both halves) and cascode are diode-connected at aref, so every array unit carries I_aref / 102. Each group of identical copies (the eight mirror units and their cascodes, the 102 copies of each sink half and of the cascode, the 13 replica cascodes) is one instance with mult = m = its count. The ratio of these eight units to bias_gen's ten reference units sets the span, so their mismatch is most of the gain error before trim, and eight units instead of four narrow it (Design failures, below).

The cascode gate ncas comes from a replica fed by a ninth PMOS unit. Thirteen diode-connected copies of the unit cascode (77 nA each, the unit's current density) sit on an nfet_01v8 of W = 0.5 um and L = 6 um whose gate is also at ncas. That device works in triode and sets the sink VDS near 0.27 V, while the cascode copies track VT and body effect of the cascodes they bias. The sink VDS then stays between 0.26 V and 0.29 V at the three corners, and the unit holds its current with sum down to 0.45 V.

The sink gate line ng is tapped from aref through one res_high_po_2p85 segment (L = 26.16 um). The segment carries no DC current, so ng equals aref at DC. It keeps ng and aref as separate ports and lets the decoupling capacitor sit on the gate line alone. The gate lines are decoupled to vss with cap_mim_m3_1 capacitors of 3.2 pF (ng) and 1.8 pF (ncas), because the 255 unit drains kick them on a full-scale step.

## Bit drivers

bit_driver buffers the code pin with two minimum inverters and drives on and off from two skewed output inverters (pfet_01v8 W = 2 um pull-up, nfet_01v8 W = 0.42 um, L = 1 um pull-down). Both outputs rise fast and fall slowly, so on and off cross near the top rail and both switches conduct during a transition (make before break). The cascode drain of a switching unit stayed at 0.62 V or more at ss, -10 C, 1.6 V (tail_min_v of bit_driver_tran in the table below), well above the 0.35 V that the cascode needs.

## Array netlist

scripts/dac_array.tcl types out spice/dac_array.spice. The unit count of each bit is one list at the head of the script. The wiring inside the unit tiles travels with the unit. In the schematic array each unit carries the tile's wiring as estimated wire loads with m = units (spice/dac_unit_wiring.inc, typed from the tile's extraction, doc/notes/dac_unit.md): per tile 17 fF from ng, 4.3 fF from ncas, 3.9 fF from on, 4.2 fF from off and 2.5 fF from sum to the supplies, with the small couplings that remain from each switch line into ng, ncas and sum. The array built from the drawn unit takes the tile's extraction in its place. The script itself adds only 0.3 pF on sum for the route outside the tiles, to the buffer and the trim DACs. The ng and ncas loads sit beside the 3.2 pF and 1.8 pF decoupling capacitors of array_bias. Regenerate the netlist with `tclsh scripts/dac_array.tcl > spice/dac_array.spice`.

signoff/tiled_array.toml simulates the macro with every leaf extracted and each bit's tiles as one instance of the drawn unit (build/merged/dac_unit.spice, units = 2^k), and holds the settling and phase-margin rows to the specification's limits there. The macro's own configuration keeps the schematic array, on which the specification judges DNL.

## Ports

| Cell | Port | Direction | DC level (tt / ss / ff) | Note |
|---|---|---|---|---|
| dac_array | sum | inout | 0.7 V (bench) | sinks c times I_u at code c |
| dac_array | pbias, pcas | input | from bias_gen | nine PMOS unit gates |
| dac_array | aref | inout | 0.716 / 0.753 / 0.679 V | gain trim current enters here |
| array_bias | ng | output | equal to aref | 3.2 pF to vss, about 120 pF of sink gate |
| array_bias | ncas | output | 0.902 / 0.943 / 0.862 V | 1.8 pF to vss |
| bit_driver | on, off | output | CMOS | drive up to 128 switch gates |

The array draws 9.0 uA from vdd for its bias, plus (255 - c) I_u through the dump switches. The capacitance at sum is 0.38 pF at code 0 and 0.80 pF at code 255 (AC at 1 MHz, tt, with the 0.3 pF wire estimate, on a scratch deck in an earlier session). The tile's wiring, carried since, adds about 0.7 pF (255 tiles of 2.8 fF) that was not in that measurement.

The replica's PMOS cascode needs pcas of at least about 0.2 V at ss, -10 C, 1.6 V, because ncas sits at 0.94 V there. The benches' stand-in now makes pcas as bias_gen does, from an lvt diode carrying one unit's current (0.94 V at that corner in bias_gen_op). An earlier stand-in, two lvt diodes of W = 4, L = 1, made pcas 0.28 V lower at tt and left this cascode at a VSD of 48 mV at ss.

## Results

Figures from the block benches (signoff sim runs of 2026-12-25 on benches/design.toml, on the netlists of the commit that brought this table, one bench at one corner a run; the array_bias_op rows from runs of 2026-12-26 on the netlists of commit 0b0d72c) with a bias stand-in of ten PMOS units fed by an ideal 10 uA and pcas from an lvt diode. Sum is held at 0.7 V. The bit driver rows come from the runs on commit 20f68f9, since the bit driver did not change.

| Figure | Bench | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|---|
| iu_na | dac_unit_dc | 78.424 | 78.380 | 78.447 |
| iu_drop_pct (sum 0.7 V to 0.45 V) | dac_unit_dc | 0.019 | 0.019 | 0.020 |
| rout_mohm | dac_unit_dc | 20870 | 25648 | 21644 |
| iaref_ua (g = 8) | array_bias_op | 7.9999 | 7.9919 | 8.0049 |
| ng (V) | array_bias_op | 0.716 | 0.753 | 0.679 |
| ncas (V) | array_bias_op | 0.902 | 0.943 | 0.862 |
| iu_na (copied unit) | array_bias_op | 78.432 | 78.351 | 78.483 |
| headroom_mv | array_bias_op | 107 | 107 | 108 |
| vgs_lsb_v (unit sink at I_u) | unit_devices | 0.716 | 0.753 | 0.679 |
| t_rise_ns | bit_driver_tran | 2.18 | 2.87 | 2.04 |
| t_fall_ns | bit_driver_tran | 11.0 | 12.9 | 10.2 |
| cross_v | bit_driver_tran | 1.48 | 1.29 | 1.59 |

headroom_mv is the smallest VDS - VDSAT of the reference and unit sinks and cascodes; for a sink of two halves it is the upper half's VDS less its VDSAT, since the upper half saturates first. The sink sets it in every case.

A DC sweep of all 256 codes through the whole dac_array (bits driven through 1 kOhm, gain trim at code 8), on a scratch deck in an earlier session that is not committed and was not run again, with the single W = 0.5 um sink of that time, gave the figures below without mismatch. One mismatch sample (seed 1, ss) gave a largest |DNL| of 0.17 LSB, at code 128.

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| full-scale current (uA) | 20.004 | 19.990 | 20.017 |
| largest abs(DNL) (LSB) | 3.5e-7 | 1.5e-6 | 2.4e-7 |

At ss the sweep's analysis took 12.3 s and the whole ngspice run 24.7 s of user CPU, most of the rest being the model load. At tt and ff the first point needed dynamic gmin stepping, and the analysis took 20.0 s and 19.5 s. The mismatch sample at ss took 18.2 s of analysis and 47.9 s in all. These times were taken on a shared machine.

## Design failures

The figures below come from runs of the earlier versions that they describe. Those versions are no longer in the tree and were not run again.

The four-unit reference copy (4 uA into 51 sink copies, commits up to 1dc0265) left the gain error before trim with a sigma of 1.0 % over 300 samples at the trim point, so 299 of 300 parts (99.67 %) lay inside the gain trim's reach against the 99.7 % that the trim needs, and 99.58 % of 10,000 parts on the model. Cause: four PMOS units against bias_gen's ten carry sqrt(0.35) of a unit's 1.7 % current sigma into the span. Fix: eight units into 102 sink copies, which also halves the start-up of the gate line; trim_gain's diode went from eight units to four so that its step stays 0.39 % of the doubled reference current (doc/notes/trim_gain.md).

The single sink of W = 0.5 um, L = 20 um (commits 20f68f9 to 6f725fe) had 1.65 % of current sigma a unit, so in the 300-sample record 28 of 300 parts had a carry beyond 0.5 LSB, and 3 of the 40 samples of the CI run of d19e374 missed the row dnl_mismatch (largest 0.669 LSB). Cause: 10 um^2 of gate on a narrow device. Fix: the two series halves above, which took four attempts to land.

The halves were first tried in commit d032451 and taken out over a stall of the whole macro's transient at ff, 27 C, 1.8 V after the tester's full-scale step (18,079 Newton iterations for 2 us, against 1,887 with the single sink). A pivot tolerance of 0.1 for KLU cured that deck (1,831 iterations), and the single sink had stalled the same way on another device order.

The two halves were tried a second time on 2026-12-25, after the pivot tolerance had been found, in runs on the tree of commit 1284594 with the dac_unit and array_bias drawings of commit d032451. Their start-up, run at every crossing with `signoff sim benches/design.toml startup` on the schematics, stayed inside the limit of 20 us everywhere, at 18.0 us at ss_m10C_1v60 and 19.4 us at ss_70C_1v60 at worst, and the tester on the schematics (make crossings) read ss_m10C_1v55 and ff_70C_1v60 with every row met (240 s and 231 s of CPU). With the buffer and both trim DACs extracted, though, the tester at ff_70C_1v98 stalled again at the trim point, in the 20 us after the full-scale step while ng follows the first gain code. A direct ngspice run of that deck up to 28.3 us took 35,966 transient iterations with KLU at a pivot tolerance of 0.1, about as many at a pivot tolerance of 1, with Gear integration and at the default truncation tolerance, and 1,904 iterations with ngspice's own sparse solver, which gave a smooth waveform where KLU's jittered by several millivolts at sum. Without KLU a tester run costs about 2.5 times the CPU time (doc/notes/tester.md), so CI would take near 80 minutes on 8 cores. The single sink was therefore kept in commit 7af2daa.

The fourth attempt, the same day, found the cure. Every node of the deck given 1 fS to ground (ngspice's rshunt) took KLU through the same 28.3 us in 1,904 iterations, as many as the sparse solver and with its smooth waveform, and moved the single-sink readings by 0.03 uV; 1 pS moved them by 30 uV. The extracted cells hold nets that reach nothing but capacitors and dummy devices, which probably leave KLU's reused pivot order without a DC path on some rows; this was not traced further. The tester and the model bench set rshunt = 1e15, and the halves are back in.

The replica's cascode copies were first drawn as one device of 13 fingers (W = 6.5 um, nf = 13). After an alter at ss, -10 C, ngspice stopped with a fatal BSIM4 parameter check (negative Vsat in the model bin that the finger width selects), although a plain DC run had given no warning. The replica now uses 13 copies of nf = 1, which also match the unit cascode exactly, and since the grouping below they are one instance of mult = 13.

The first bench stand-in for pbias was one PMOS device of ten fingers. Its copy into aref read -0.6 % at ss and +0.4 % at ff against the single-finger units in array_bias. The stand-in is now ten separate units with the instance parameters of the schematics, and the copy is within 0.01 %.

With every unit and every copy its own instance (up to commit bbe0ced), the macro held about 1,900 kit MOSFET instances, and ngspice took 39 s to 84 s of CPU only to load the tester's deck, because each instance expands its own copy of its device's model bins and the load grows about as the square of the instance count. A tester run at ss_m10C_1v60 took 307 s of CPU. Cause: a bit's units and a mirror's copies written as separate instances so that each kept its own mismatch draw. Fix: one instance a group with mult = m = count, which keeps the distribution of the separate copies (tool probe of 60 samples at tt, 128 sinks: 0.0632 % of current sigma as separate copies, 0.0665 % as one instance). On the same leaf netlists otherwise, `signoff sim signoff/barrel_trim.toml tester --corner ss_m10C_1v60 --samples 0` took 38 s of CPU with the grouped array against 307 s on the tree of commit bbe0ced, both on 2026-12-26 with two other simulations on the machine, and the two transfers agreed within 1.0 uV (0.00025 LSB) at every code.
