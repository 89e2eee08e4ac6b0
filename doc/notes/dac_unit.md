# dac_unit

dac_unit is one current unit of the array: an nfet_01v8 sink of two series halves (XM1B and XM1, W = 1 um, L = 20 um), an nfet_01v8 cascode XM2 (W = 0.5 um, L = 1 um) and a differential switch pair of nfet_01v8 (XM3 to sum with gate on, XM4 to vdd with gate off, W = 0.42 um, L = 0.15 um). The parameter units (default 1) sets mult and m of every device, so that one instance stands for a bit's 2^k units. The array around it is described in doc/notes/dac_array.md.

## Ports

| Pin | Direction | Note |
|---|---|---|
| vdd, vss | supply | vdd takes the dumped current |
| sum | inout | summing node, 0.7 V |
| ng, ncas | input | sink and cascode gates from array_bias |
| on, off | input | switch gates from bit_driver |

## Layout

layout/dac_unit.tcl draws one unit (units = 1) as a tile of 21.43 um by 10.3 um. The two sink halves lie one above the other on a shared p-tap ring whose left and right sides fall on the tile's edges, so that neighbouring tiles share them. The cascode and the switch pair sit above the sink. XM3 and XM4 are one two-finger gencell whose middle stripe is the tail, and each of the pair's outer stripes and gate contacts leaves on met1 across the ring, on and vdd downwards and sum and off upwards. The small rings reach the sink ring on li, and the sink ring reaches vss.

Every net runs on a met3 track from edge to edge of the tile:

| Net | Track (um above the tile's lower edge) |
|---|---|
| vss | 0.8 |
| ng | 2.6 |
| on | 3.4 |
| vdd | 4.2 |
| ncas | 8.2 |
| off | 9.0 |
| sum | 9.8 |

Tiles placed side by side therefore join every net, and a row of them meets bit_driver, which uses the same heights, at its end. Stacking tiles at the 10.3 um pitch puts the next sink ring 0.3 um above the sum track. No tiled array is drawn yet. A 3 by 3 grid of the tile at 21.43 um by 10.3 um, placed from build/layout/dac_unit.gds in a scratch Magic session on the tree of commit 7828689, had no errors in Magic's full rules, while the same grid at a 20.9 um column pitch had 108. The kit's KLayout deck was not run on the grid. The unit has no dummies, since matching between units is left to the array's placement. The extracted netlist holds 5 kit devices, one for each schematic device, and LVS matches them against the schematic netlist with mult = m = units and units = 1 on its .subckt line ("5 devices and 7 ports match"). The drawn shapes measure 221 um^2.

## Sign-off

The row dac_unit_current_change is the change of the unit current with sum from 0.45 V to 0.95 V, in % of its value at 0.7 V, with ng and ncas from the array_bias schematic (benches/blocks/dac_unit_sweep.sp). With every unit on, a change of x % in each unit moves the full-scale current by 2.55 x LSB, so the limit of 0.1 % keeps it to a quarter LSB, half the DNL limit.

From `signoff run signoff/dac_unit.toml` on the tree of commit fe1b89b:

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| iu_change_pct (%) | 0.033 | 0.023 | 0.033 |
| iu_na | 78.44 | 78.40 | 78.46 |
| rout_mohm | 20870 | 25652 | 21645 |

The schematic bench dac_unit_dc gives iu_na of 78.42, 78.38 and 78.45 and rout_mohm of 20870, 25648 and 21644 at the same corners.

## Design failures

None so far.
