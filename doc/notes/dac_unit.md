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

Every net runs on a met3 track from edge to edge of the tile, and three more vss tracks shield the quiet nets from the switch lines:

| Net | Track (um above the tile's lower edge) | Neighbours |
|---|---|---|
| vss | 0.8 | |
| ng | 1.7 | vss, vss |
| vss | 2.6 | |
| ncas | 3.4 | vss, vdd |
| vdd | 4.2 | |
| on | 5.2 | vdd, vss |
| vss | 6.0 | |
| off | 6.8 | vss, vss |
| vss | 7.6 | |
| sum | 9.2 | vss 1.3 um below, the next tile's vss 1.6 um above |

The sinks run in moderate inversion, so a millivolt on ng moves every unit's current by about a percent (1.13 % at ss_m10C_1v60 in an operating point of the extracted unit with ng raised by 1 mV, a scratch copy of the dac_unit_sweep deck on the tree of commit ca2ef20), and ng recovers through the reference branch in about a microsecond. The switch lines swing the whole supply at every code change, so on and off run above the sink gates, each between supply tracks, and on's met1 lead stops at its track instead of reaching down towards the sink gates' contacts. sum sits alone at the top, since its capacitance lowers the buffer's phase margin. The three shields hang on a met2 strap that rises from the vss track at x = 15 um.

The tile's wiring as extracted (capacitance only, `signoff extract signoff/dac_unit.toml dac_unit` on the tree of commit 3ef5b04), in fF a tile:

| Nets | fF | Nets | fF |
|---|---|---|---|
| ng to vss | 17.07 | on to vdd | 1.52 |
| ng to on | 0.077 | on to vss | 2.38 |
| ng to off | 0.026 | off to vss | 4.24 |
| ncas to on | 0.057 | sum to vss | 2.49 |
| ncas to off | 0.048 | sum to off | 0.134 |
| ncas to vdd | 1.82 | sum to on | 0.017 |
| ncas to vss | 2.50 | sum to tail | 0.137 |

The schematic array carries these as estimated wire loads. spice/dac_unit_wiring.inc lists them, each with m = units, and the Makefile puts them into the unit's netlist as build/array/dac_unit.spice, which the macro's configuration, benches/design.toml and the bit driver's configuration take as the unit's schematic. The drawn unit takes the same place through build/merged/dac_unit.spice, its extraction written by `scripts/merge_parallel.tcl -copies units` with every device at mult = m = units and every capacitor at m = units, so that one instance stands for a bit's tiles as the schematic does. Its LVS against the schematic passes with the parameter in place.

Tiles placed side by side join every net. A 3 by 3 grid of the tile at 21.43 um by 10.3 um, placed from build/layout/dac_unit.gds of commit 3ef5b04 in a scratch Magic session, had no errors in Magic's full rules, and the kit's KLayout deck (sky130A_mr.drc with feol, beol and offgrid) reported none on the same grid. bit_driver draws vss, on, vdd and off at the tile's heights. Placed with its boundary against the grid's left edge, though, its rings overlap the tile's shared ring side, and Magic's full rules report 123 errors there (subcell overlap and diff/tap.3), with this tile and with the tile and driver of commit a212ff9 alike, so an array must leave a gap between a driver and its row and bridge the four tracks across it. No tiled array is drawn yet. The unit has no dummies, since matching between units is left to the array's placement. The extracted netlist holds 5 kit devices, one for each schematic device, and LVS matches them against the schematic netlist with mult = m = units and units = 1 on its .subckt line ("5 devices and 7 ports match"). The drawn shapes measure 208 um^2 (CI run of commit 3ef5b04).

## Sign-off

The row dac_unit_current_change is the change of the unit current with sum from 0.45 V to 0.95 V, in % of its value at 0.7 V, with ng and ncas from the array_bias schematic (benches/blocks/dac_unit_sweep.sp). With every unit on, a change of x % in each unit moves the full-scale current by 2.55 x LSB, so the limit of 0.1 % keeps it to a quarter LSB, half the DNL limit.

From the CI run of commit 3ef5b04 (`signoff run signoff/dac_unit.toml`):

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| iu_change_pct (%) | 0.033 | 0.023 | 0.033 |
| iu_na | 78.44 | 78.40 | 78.46 |
| rout_mohm | 20870 | 25652 | 21645 |

The schematic bench dac_unit_dc gives iu_na of 78.42, 78.38 and 78.45 and rout_mohm of 20870, 25648 and 21644 at the same corners.

The array built from the tile is judged in signoff/tiled_array.toml, with every leaf extracted (doc/notes/dac_array.md). In the CI run of commit 14273e0, whose settling bench holds each code 10 us:

| Row | Limit | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|---|
| settling_rise_tiled (us) | 2 | | 1.35 | |
| settling_fall_tiled (us) | 2 | | 1.27 | |
| phase_margin_code0_tiled (deg) | at least 60 | 74.5 | 82.3 | 66.5 |
| phase_margin_code255_tiled (deg) | at least 60 | 82.0 | 90.2 | 74.1 |

## Design failures

The first tile (up to commit a212ff9) ran on at 3.4 um beside ng at 2.6 um, and off at 9.0 um between ncas at 8.2 um and sum at 9.8 um. Extracted, it coupled 2.44 fF from ng to on, 1.82 fF from ncas to off and 2.01 fF from sum to off, so 255 tiles put about 0.62 pF from the on lines onto ng and 0.46 pF from the off lines onto ncas. The macro did not show it, because its array held schematic units whose wire estimates went to vss, and the extracted unit had no units parameter, so dac_array could not take it; the tile was only simulated alone, at DC. Built from that tile in signoff/tiled_array.toml, the array missed settling_rise_tiled with 5.62 us against 2 us at ss_m10C_1v60. On the rising step ng rose by 18.3 mV, every sink carried more current until ng recovered, and the output overshot and came back over several microseconds (`signoff sim signoff/tiled_array.toml settling` in a scratch worktree of commit ca2ef20 with the layout scripts of commit a212ff9 and the settling bench of commit 14273e0). The falling step took 1.26 us. In the first such run the bench still read its final value 4.9 us after the edge, inside that tail, and gave 4.49 us (scripts and configurations of commit 3ef5b04, with the phase margin at ff_70C_1v98, code 0 at 65.2 degrees), so the bench now holds each code 10 us. Cause: the track order put each switch line beside a net that must stay quiet. Fix: the track order and shields above, with the couplings in the table, and the array view of the drawn unit that exposed the fault. With the new tile the same configuration reads 1.35 us and 1.27 us, and 66.5 degrees at ff_70C_1v98, code 0 (CI run of commit 14273e0).
