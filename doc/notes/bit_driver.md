# bit_driver

bit_driver turns a static code pin into the complementary gate levels on and off of one bit's switch pairs. Two minimum inverters (XM1/XM2, XM3/XM4) make db and dp, and two skewed output inverters drive the switch gates: a pfet_01v8 pull-up of W = 2 um, L = 0.15 um against an nfet_01v8 pull-down of W = 0.42 um, L = 1 um (XM5/XM6 for on, XM7/XM8 for off). Both outputs rise fast and fall slowly, so on and off cross near the top rail and both switches of a unit conduct through the transition (make before break). The circuit and its schematic figures are described with the array in doc/notes/dac_array.md.

## Ports

| Pin | Direction | Note |
|---|---|---|
| vdd, vss | supply | |
| d | input | code pin, CMOS |
| on, off | output | switch gates of up to 128 units |

## Layout

layout/bit_driver.tcl draws four inverter columns side by side, in the order XM1/XM2, XM5/XM6, XM3/XM4, XM7/XM8, so that db and dp run on short met1 lines to the gates they drive. Each column holds its pfet above its nfet. Every device is one finger on its own guard ring, sources tied to the ring, and li joins the rings of a row across the gaps between columns. The cell uses no matched devices and has no dummies.

The cell is drawn at the pitch of one row of dac_unit cells, 10.3 um, with vss, on, vdd and off on met3 tracks at the unit cell's heights (0.8 um, 3.4 um, 4.2 um and 9.0 um) running to its right edge. A driver placed at the end of a row of units therefore reaches their on and off tracks by abutment. The extracted netlist holds 8 kit devices, one for each schematic device, and the cell measures 93 um^2 (10.3 um by 9.0 um of drawn shapes).

## Sign-off

The row bit_driver_crossing holds the lower of the two levels at which on and off cross, with the driver loaded by 128 units of the dac_unit schematic, array_bias from its schematic and 256 fF of wire on each output (benches/blocks/bit_driver_cross.sp). At the crossing both switches share the unit current with their gates at cross_v, so the tail sits one switch VGS below it. That VGS is 0.67 V at ss_m10C_1v60 (cross_v less tail_min_v on the schematic), and the tail must stay 0.35 V above vss for the sink and cascode below it, so the crossing must stay above 1.02 V.

From `signoff run signoff/bit_driver.toml` on the tree of commit 5a52b28:

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| cross_v (V), extracted | 1.484 | 1.297 | 1.629 |
| tail_min_v (V) | 0.690 | 0.622 | 0.696 |
| t_rise_ns | 2.03 | 2.74 | 1.89 |
| t_fall_ns | 10.8 | 12.7 | 9.92 |

The schematic gives cross_v of 1.477 V, 1.290 V and 1.587 V at the same corners (signoff sim of benches/design.toml bit_driver_tran).

## Design failures

The first drawing joined the ring sides of neighbouring columns at the column edge, which is the nfet's ring for the columns with L = 1 pull-downs. Their pfet rings are narrower, so three pfets reached vdd only through the well. The li bridges now end on each row's own ring sides.
