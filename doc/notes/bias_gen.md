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

pbias is decoupled to vdd by a 5 pF MIM capacitor (50 um by 50 um), which is also the loop's dominant pole, and pcas by a 0.8 pF MIM capacitor. Each net carries a 0.3 pF estimated wire load to vss (Cwire_pbias, Cwire_pcas), to be removed once the layout exists.

## Start-up

At power-up pbias follows vdd through its capacitor and all units are off. Two long pfet_01v8 devices in series (W = 0.42, L = 15) pull node st high, and st turns on a small nfet_01v8 that pulls pbias low. Once the unit copy into ncb conducts, an nfet_01v8 (W = 2, L = 1) on ncb pulls st to a few mV and the start-up device is off. The pull-up draws about 0.36 uA at tt and 0.57 uA at ff.

## Results

From signoff sim runs on commit 396e515 (2026-12-25), one bench at one corner a run: bias_gen_op and bias_loop at each corner, and at ss_m10C_1v60 with --at vdd=1.55. The benches put 36 extra unit pairs on pbias and pcas (drains at 0.7 V) standing in for the half-scale source, array, trims and buffer.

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

## Design failures

The figures below come from runs of the earlier versions that they describe, made in earlier sessions; those versions are no longer in the tree and were not run again.

The first OTA was a five-transistor stage with its output on pbias. At ff, 70 C, 1.98 V pbias sits at 0.85 V, only 0.03 V below the pair's common source, so the output-side input device was in triode, the gain fell to 40 dB and fb was 2 mV high. An NMOS cascode on the load did not help, because the limit is the input device itself. The fix was the folded cascode, which keeps the pair's drains near 0.2 V.

A tail with a cascode did not fit. The lvt pair's VSG spreads by 0.35 V between ss and ff, and no pair size kept both the ff output and the ss, 1.55 V tail in saturation. The fix was an uncascoded tail and the pair's body at vdd.

The start-up pull-up as one pfet_01v8 of W = 0.42, L = 20 stopped the ss run, because the kit's model bin for that size has a negative Pclm and ngspice refuses it. Two devices of L = 15 in series are used.
