# Buffer notes

## Layout

The cell is drawn in rows above the Rf row, with the trunks, the clamp ladder and the capacitors to their right. Every row takes its sources and drains to tracks in the channel below it and its gates to the channel above.

| Row | Devices, left to right | End dummies |
|---|---|---|
| 1 | M7 (12 fingers) and M5 (3) in one diffusion, M8 in its own, M5 (3) and M7 (13) in a third, then M24 and M25 | either side of M8, one on vss and one on nbias |
| 2 | M1 and M2 as A A B B B B A A on a shared tail | on tail |
| 3 | M1C, M2C, M2C, M1C, two fingers each on its own diffusion | on x1 or x2 |
| 4 | M3 and M4 as A B B A in one diffusion, then M6 | on n2 |
| 5 | M10, M20, M21 and M11, then M12 and M13 | none |

Every dummy has its gate and both of its stripes on one net, so it carries no current and LVS drops it as a shorted dummy. Its gate is joined to its outer stripe in metal2 and takes no track.

A row whose devices share a source can end on source stripes only where the two fingers nearest each end share a drain. The input pair is therefore ABBA in units of two fingers (A A B B B B A A), which is common-centroid and ends on tail at both sides. The order A B B A A B B A ends on x1 drains, where the dummies would load x1 alone. The cascode halves follow the same pattern with their dummies on their own sources, so x1 and x2 each carry four.

A single finger always keeps its drain at an edge of its diffusion, so M8 cannot sit between fingers of M5 in a shared diffusion. It has a diffusion of three fingers (a vss dummy, M8 and an nbias dummy) between the two halves of M5, and both of its neighbours are fingers.

M3 and M4 are drawn as two fingers of 8 um each, and the schematic gives them nf = 2 with W = 16 um, L = 4 um and the nets unchanged. Fingers of 8 um stay in the model bin of the former single 16 um finger. Single-finger ABBA ends on the n2 drains, so the mirror's dummies sit on n2, which is also the gate net of the whole diffusion, and add their gate capacitance to that node.

### Results

The figures come from `signoff run signoff/buffer.toml` of 2026-12-26 on commit e896b10, which ended SIGNOFF PASS, and from `signoff sim signoff/buffer.toml buffer_ac` on the same layout (code 255 and DC loop gain). The previous layout (commit bbe0ced) was run the same way on the same day.

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 | Previous layout, tt / ss / ff |
|---|---|---|---|---|
| phase margin at code 0 (deg) | 75.76 | 83.68 | 67.68 | 77.07 / 84.96 / 68.99 |
| phase margin at code 255 (deg) | 87.74 | 95.23 | 79.38 | 89.32 / 96.76 / 80.96 |
| crossover at code 0 (MHz) | 2.26 | 2.08 | 2.47 | 2.27 / 2.09 / 2.48 |
| DC loop gain (dB) | 69.84 | 72.92 | 56.98 | 69.84 / 72.92 / 56.96 |

The area (buffer.area_um2) stays at 20160 um2, because the Rf row and the capacitor column set the outline, and the wiring capacitance fell from 1121 fF to 1108 fF. LVS matches 44 devices and 7 ports. The fault input_pair_centroid, whose third finger of the pair's diffusion has its gate on vsum, was caught by LVS (7 nfet_01v8_lvt devices in the layout against 6 in the schematic, parallel ones counted once).

The fault rf_15_segments was applied to a copy of the tree, drawn and extracted. LVS read Rf as L = 392.4 um, 15 segments, against the schematic's 418.56 um, and the shorted segment was the eighth of Rf. The macro's rf_rb row was not run.

The schematic with nf = 2 was simulated with buffer_op and buffer_ac of benches/design.toml at the three corners above and compared with nf = 1 on the same day. The phase margin at code 0 moved from 77.96, 86.27 and 69.59 deg to 78.00, 86.29 and 69.64 deg, the DC loop gain at ff, 70 C from 57.04 dB to 57.07 dB, and sum - vsum at code 0 by less than 2 uV.

## Design failures

The figures below come from runs of the earlier versions that they describe. All but the last entry were made in earlier sessions, and those versions are no longer in the tree and were not run again.

The first clamp branch used two full cascoded units into the replica. Its gate node sits at 1.06 V at tt, which left the lvt cascodes 45 mV of VDS, so they ran in triode. The two clamp units now have no cascode, and the mirror error this adds does not matter for a clamp.

Without cascodes the input pair limited the DC loop gain to 55 dB at tt, because the lvt devices have gm/gds of about 70 at L = 1 um. Sum moved by 1.9 mV between codes 0 and 255. M1C and M2C were added, biased from nclamp, and M3 and M4 were lengthened to 4 um.

A slew-boost version took the clamp current from n1 instead of vdd, so that the clamp also pulled the output device on. The subthreshold gm of the clamp then acted from out back to n1 through Rf, multiplied by the second-stage gain, and the DC loop gain at ff, 70 C fell to 44 dB. The clamp drain went back to vdd.

An lvt diode as the clamp level spread from 0.40 V (ff, 70 C) to 0.49 V (ss, -10 C), so sum fell to 0.378 V at ff. A resistor of 0.35 um width drifted 3 % against Rb across corners and, with three replicas, leaked 30 nA at ff, 70 C. The level is now made by 0.69 um segments (0.452 V to 0.463 V), with four replicas (18 nA at ff, 70 C).

With a 10 uA tail, sum fell to 0.451 V at ss, -10 C, 1.6 V. The tail was raised to 12 uA, which lifts the slew rate by 20 % and brings the lowest sum to 0.457 V, at the cost of 2 uA over the 66 uA budget at tt.

A first redraw of the mirror load, in this layout change, used four fingers of 4 um per device as A A B B B B A A between dummies on vdd, with nf = 4 in the schematic. Fingers of 4 um fall in another model bin than 16 um, and the schematic's DC loop gain at ff, 70 C fell from 57.04 dB to 55.91 dB (buffer_ac, 2026-12-26, not committed). The mirror now uses two fingers of 8 um per device, which stay in the former bin.
