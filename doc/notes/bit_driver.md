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

The cell is drawn at the pitch of one row of dac_unit cells, 10.3 um, with vss, on, vdd and off on met3 tracks at the unit cell's heights (0.8 um, 5.2 um, 4.2 um and 6.8 um) running to its right edge. Its rings reach 0.21 um past the end of those tracks, though, and overlap the shared ring side of a unit placed against them (doc/notes/dac_unit.md), so a driver must stand off from its row with the four tracks bridged across the gap. The extracted netlist holds 8 kit devices, one for each schematic device, and the cell measures 70.4 um^2 in the CI run of commit 3ef5b04.

## Sign-off

The row bit_driver_crossing holds the lower of the two levels at which on and off cross, with the driver loaded by 128 units of the dac_unit schematic, each carrying its tile's estimated wire loads (about 3.9 fF on on and 4.2 fF on off, spice/dac_unit_wiring.inc), and array_bias from its schematic (benches/blocks/bit_driver_cross.sp). At the crossing both switches share the unit current with their gates at cross_v, so the tail sits one switch VGS below it. That VGS is 0.67 V at ss_m10C_1v60 (cross_v less tail_min_v on the schematic), and the tail must stay 0.35 V above vss for the sink and cascode below it, so the crossing must stay above 1.02 V.

From the CI run of commit 3ef5b04 (`signoff run signoff/bit_driver.toml`):

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| cross_v (V), extracted | 1.498 | 1.278 | 1.660 |
| tail_min_v (V) | 0.698 | 0.572 | 0.700 |
| t_rise_ns | 3.53 | 4.95 | 3.12 |
| t_fall_ns | 19.9 | 23.5 | 18.2 |

The tail stays at least 0.22 V above the 0.35 V that the sink and cascode need.

## Design failures

The first drawing joined the ring sides of neighbouring columns at the column edge, which is the nfet's ring for the columns with L = 1 pull-downs. Their pfet rings are narrower, so three pfets reached vdd only through the well. The li bridges now end on each row's own ring sides.
