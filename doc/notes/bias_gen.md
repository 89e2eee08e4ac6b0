# bias_gen

The bias generator forces vref across Rb and hands the resulting current to the rest of the macro as the gate voltages pbias and pcas. Rb is 16 res_high_po_2p85 segments (W = 2.85, L = 26.16) in series, the same segment as the buffer's Rf, so the output span depends on Rf/Rb and not on the sheet resistance. Ten PMOS mirror units (pfet_01v8 W = 4, L = 4 with a pfet_01v8_lvt W = 4, L = 1 cascode) feed the top of Rb (node fb), and a single-stage OTA drives their common gate pbias until fb equals vref. I_ref is 10 uA at tt and follows the sheet resistance at the other corners (9.0 uA at ss, 11.4 uA at ff).

## Ports

| Pin | Direction | Note |
|---|---|---|
| vdd, vss | supply | |
| vref | input | gate of the OTA's input device only |
| pbias | output | PMOS mirror gate, about vdd - 1.2 V |
| pcas | output | lvt cascode gate, about vdd - 0.86 V at tt |

## Circuit

The OTA is a folded cascode. Its pfet_01v8_lvt input pair (W = 14, L = 14, body at vdd) folds into nfet_01v8 sinks (W = 12, L = 12, 1 uA each) and nfet_01v8 cascodes (W = 4, L = 1). A pfet_01v8 mirror (W = 4, L = 8) is the load, drawn at the unit's current density so that its diode node tracks pbias and both cascodes see the same drain voltage. fb drives the input on the mirror's diode side, which makes pbias rise with fb and closes the loop with negative feedback through the PMOS units.

The fold is needed because the output must reach pbias = 0.85 V at ff, 70 C, 1.98 V, while the input pair's sources sit only about 0.65 V above vref there. The tail is one pfet_01v8 unit device without a cascode, because the pair's source is at 1.3 V at ss, -10 C, 1.55 V and leaves no room for a second device. The pair's body is tied to vdd to raise its VT at ff and keep the pair in saturation.

The gate biases come from two copies of the unit device (no cascode, so they do not depend on pcas):

| Node | Made by | Use |
|---|---|---|
| ncb | 1 uA into a narrow nfet_01v8 diode (W = 1, L = 8) | gate of the fold cascodes, copy of it sinks 1 uA from pcas |
| nbn | 1 uA into a replica of the fold sink under its own cascode (W = 8, L = 1 at twice the current) | gate of the fold sinks |
| pcas | 1 uA out of a narrow pfet_01v8_lvt diode (W = 1, L = 4) | cascode gate of every PMOS unit |

pcas is a low-voltage cascode bias. The diode is the same device type as the cascodes, so VT cancels and each unit's main device keeps VSD = VSG(diode) - VSG(cascode), about 0.3 V, which is about 0.1 V above its VDSAT at every corner.

pbias is decoupled to vdd by a 5 pF MIM capacitor (50 um by 50 um), which is also the loop's dominant pole, and pcas by a 0.8 pF MIM capacitor. Each net carried a 0.3 pF estimated wire load to vss (Cwire_pbias, Cwire_pcas) until the cell was drawn. The drawing no longer holds them, and the macro simulates the extracted wiring.

## Start-up

At power-up pbias follows vdd through its capacitor and all units are off. Two long pfet_01v8 devices in series (W = 0.42, L = 15) pull node st high, and st turns on a small nfet_01v8 that pulls pbias low. Once the unit copy into ncb conducts, an nfet_01v8 (W = 2, L = 1) on ncb pulls st to a few mV and the start-up device is off. The pull-up draws about 0.36 uA at tt and 0.57 uA at ff.

## Results

From signoff sim runs on commit 396e515 (2026-12-25), one bench at one corner a run: bias_gen_op and bias_loop at each corner, and at ss_m10C_1v60 with --at vdd=1.55. The benches put 36 extra unit pairs on pbias and pcas (drains at 0.7 V; 41 since array_bias's copy grew to eight units) standing in for the half-scale source, array, trims and buffer.

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 | ss_m10C_1v60 at 1.55 V |
|---|---|---|---|---|
| iref_ua | 10.008 | 8.990 | 11.402 | 8.990 |
| vfb_mv_error | 0.003 | 0.003 | 0.005 | 0.004 |
| pbias (V) | 0.617 | 0.365 | 0.855 | 0.315 |
| pcas (V) | 0.944 | 0.648 | 1.217 | 0.598 |
| headroom_mv | 121 | 98 | 127 | 68 |
| ota_gain_db | 68.2 | 65.9 | 68.2 | 62.8 |
| idd_ua | 15.4 | 13.7 | 17.7 | 13.7 |
| startup_off_na | 8e-5 | 3e-6 | 2e-3 | 3e-6 |
| startup_us (from ramp start) | 10.1 | 11.0 | 10.1 | 11.3 |
| pm_deg | 70.2 | 69.1 | 71.1 | 69.0 |
| ugf_hz | 611 k | 629 k | 593 k | 623 k |

headroom_mv is the smallest VSD - VDSAT over the reference unit, its cascode, the tail, the bias copies and the OTA's sinks, cascodes and load. At 1.55 V the fold cascode is the limit.

ota_gain_db is computed from the small-signal parameters of the OTA's devices at the operating point, with the bias currents held. A DC sweep of the open OTA in a scratch copy, in an earlier session (not committed, not run again), gave 68.1, 65.7 and 68.2 dB at the three corners. The bench also prints ota_gain_loop_db, the ratio pbias / (vref - fb) inside the closed loop. It reads 88 dB to 101 dB, because the tail and fold currents follow vref in that test and mostly cancel at the output. With mismatch this cancellation is lost in either direction (48 dB to 79 dB over 20 samples at tt, in an earlier session), so the held-bias figure is the one to use for drift after trim, where the unit currents stay constant.

bias_loop reads the loop gain from the closed-loop response, T = H / (1 - H) with H = v(fb) / v(vref). Tian's method on a scratch copy with the probe between fb and the input device's gate, in an earlier session (not committed, not run again), gave 70.1, 68.8 and 71.2 degrees at 543, 564 and 522 kHz. The bench's phase margins in the table are within 0.3 degrees of those, and its crossovers about 12 % higher.

With mismatch (20 samples at tt, in an earlier session) the offset at fb has a sigma of 1.9 mV, above the 1.5 mV budget. The input pair, the fold sinks and the load mirror contribute about equally.

## Layout

The cell is drawn in rows above the Rb row, with the met4 trunks to their right and the two capacitors right of the trunks. Every row takes its sources and drains to tracks in the channel below it and its gates to the channel above (layout/draw.tcl). The cell measures 170.1 um by 124.1 um (21114 um2).

| Row | Devices, left to right | End dummies |
|---|---|---|
| Rb | 16 segments of res_high_po_2p85, L = 26.16, in series, one generator row of 18 | one at each end, both pads on vss |
| 1 | M3 and M4 sharing vss, MNB, MHN and MCN sharing vss | none |
| 2 | M5, M6, MNBC | none |
| 3 | M1 and M2 as A B B A, one finger of w = 7 each, in one diffusion | on n3 |
| 4 | MR0 to MR9 in one diffusion, then MT with MH1, and MH2 | on vdd |
| 5 | MC0 to MC9 in one diffusion above the units, then M7 and M8 sharing vdd, and MCD | on xr |
| 6 | start-up: MSU1 and MSU2 in series in one diffusion, MSD, MS | none |

Rb's row is the buffer's Rf segment in the same orientation and pitch, so Rf/Rb depends on the segment and not on the sheet resistance. The chain starts at fb on the lower pad of segment 1 and ends on vss at the lower pad of segment 16. The input pair is common-centroid. Single-finger ABBA keeps each device's drain at the outer stripes, so both end dummies sit on n3, and each of M1 and M2 has one finger of each orientation. The ten reference units and their ten cascodes are each one row between dummies, the cascodes directly above the units on the same centre line. The start-up devices are the top row, away from the matched rows. XCP is four 25 um by 25 um units in parallel (the generator stops at 30 um a side) and XCC one unit of 20 um, both with their bottom plates on vdd and their top plates on pbias and pcas.

Every dummy has its gate and both stripes on one net, so LVS drops it as a shorted dummy, and the two end resistors have both pads on vss. signoff's LVS adds up the drawn finger widths, so the schematic's M1 and M2 (W = 14, nf = 1) match their two drawn fingers of w = 7, and XCP (W = L = 50) matches its four units after they are merged in parallel. The ten vector copies MR[9..0] and MC[9..0] match ten drawn fingers each. The schematic's estimated wire loads Cwire_pbias and Cwire_pcas are ideal capacitors that the layout cannot hold, so the cell is matched against build/lvs/bias_gen.spice, which the Makefile writes from the schematic's netlist without them. fb is labelled in the top cell as well as the five ports.

The extracted netlist holds 71 kit instances: 48 MOSFETs (6 of them dummies), 18 resistor segments (2 dummies) and 5 MIM units. Its wiring capacitance is 1143 fF in all, of which 328 fF is on pbias and 91 fF on pcas, against the schematic's estimate of 300 fF on each.

### Reference current row

benches/blocks/bias_gen_iref.sp holds the extracted cell with the same 41 unit pairs on pbias and pcas as bias_gen_op. It copies pbias and pcas into one unit pair of the reference's geometry (pfet_01v8 W = 4, L = 4 under a pfet_01v8_lvt W = 4, L = 1) whose drain is held at 0.7 V, and biases a schematic Rb of 16 segments at vref to read the corner's Rb. The copy is written without nrd and nrs, as Magic extracts the drawn units. The figure is 10 I_copy Rb / vref, which is 1 when the drawn Rb and mirror are those of the schematic. A segment lost moves it by about 6.6 %, a reference unit lost by about 10 %. The bias loop's phase margin was not chosen as the row, since the macro's bias_stability row already holds it with the whole macro as the load, and a DC ratio also sees the drawn Rb and mirror rows directly.

The limits of 0.9987 and 1.001 are sums of three parts. Finite gain at the 55 dB minimum with pbias 0.25 V away from the OTA's balance leaves 0.44 mV at fb (0.09 %), and the OTA's own offset without mismatch is 5 uV at most (bias_gen_op, 0.001 %). Both act either way and set the upper limit. The copy's drain at 0.7 V against the units' drain at fb (0.5 V) lowers the copy by 0.014 % to 0.035 % (the bench with the copy's drain at 0.5 V reads 1.00001 at every corner), which with the first two sets the lower limit.

The first version of the bench wrote the copy with the schematic's nrd = nrs = 0.29/W. Magic's extraction writes no nrd and nrs, so the extracted units were 0.08 % stronger than that copy, the figure read 0.99902, 0.99888 and 0.99909, and its lower limit of 0.9979 had to carry the difference. The schematic netlist with nrd and nrs deleted reproduced the extracted figure at tt exactly. With the copy written as the extraction writes devices, the extracted cell reads what the schematic reads, and the lower limit lost the 0.08 % (the design review, finding 27).

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| iref ratio, extracted cell, first bench (`signoff run signoff/bias_gen.toml` on commit e3ee95e) | 0.99902 | 0.99888 | 0.99909 |
| iref ratio, extracted cell, copy without nrd and nrs (`signoff run signoff/bias_gen.toml` on the tree of commit 4eda05e with this bench) | 0.99980 | 0.99966 | 0.99988 |
| iref ratio, schematic | 0.99980 | 0.99966 | 0.99987 |
| iref ratio, extracted cell with rb_15_segments | 1.0656 | 1.0655 | 1.0657 |

tests/faults/rb_15_segments.patch takes segment 16 out of the chain in both the schematic and the layout. In the layout the chain then ends at the upper pad of segment 15 into vss, and segment 16 has both pads on vss like the end dummies, so LVS still matches. With the patch applied to commit 89696c8 and both netlists and the layout rebuilt, drc and lvs of signoff/bias_gen.toml passed and the row above read 1.0656 at tt, and the macro's model bench (signoff/barrel_trim.toml, bias_gen still simulated as its schematic) read rf_rb = 1.0667 at tt.

In a scratch copy of signoff/barrel_trim.toml that gave bias_gen its layout of commit 842c169 (unchanged since) and its netlist without the wire loads as its schematic, bias_loop read a phase margin of 66.6, 65.1 and 68.0 degrees at tt, ss and ff, against 69.4 degrees at ss with the schematic. With the extracted capacitance of n3, n4 and nd left out the ss figure rose to 67.8 degrees, with that of fb left out to 66.1 degrees, so the fold nodes' wiring costs most of the difference. In the same copy the model bench stopped, because it then read Rb from the drain currents of XMC0 to XMC9 by name, and bias_gen_op probes the OTA's devices by name as well. The model bench now reads I_ref on a copy of one reference unit pair held at fb, and the macro's row bias_ota_gain reads the OTA's gain inside its loop from ports and fb (benches/blocks/bias_ota.sp).

## Design failures

The figures below come from runs of the earlier versions that they describe, made in earlier sessions; those versions are no longer in the tree and were not run again.

The first OTA was a five-transistor stage with its output on pbias. At ff, 70 C, 1.98 V pbias sits at 0.85 V, only 0.03 V below the pair's common source, so the output-side input device was in triode, the gain fell to 40 dB and fb was 2 mV high. An NMOS cascode on the load did not help, because the limit is the input device itself. The fix was the folded cascode, which keeps the pair's drains near 0.2 V.

A tail with a cascode did not fit. The lvt pair's VSG spreads by 0.35 V between ss and ff, and no pair size kept both the ff output and the ss, 1.55 V tail in saturation. The fix was an uncascoded tail and the pair's body at vdd.

The start-up pull-up as one pfet_01v8 of W = 0.42, L = 20 stopped the ss run, because the kit's model bin for that size has a negative Pclm and ngspice refuses it. Two devices of L = 15 in series are used.

The first LVS of the drawn cell failed because the schematic held the ideal capacitors Cwire_pbias and Cwire_pcas, which signoff refuses as elements that cannot be drawn. The cell was first matched against a copy of the netlist without them. Since the macro now simulates the extracted cell, both capacitors were taken out of the drawing, and the cell is matched against its own netlist.
