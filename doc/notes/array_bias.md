# Array bias

The circuit of array_bias (the eight-unit PMOS copy of I_ref into aref, the 102 reference copies of the array unit, the ng tap and the ncas replica) is described in doc/notes/dac_array.md. This note covers its layout.

## Layout

layout/array_bias.tcl draws the cell with the shared procedures of layout/draw.tcl. Every row is one kit gencell with its own guard ring, its source and drain stripes strapped on met2 to met3 tracks in the channel below it and its gates to the channel above. The nets that reach several channels meet on met4 trunks between the sink rows and the capacitors.

The 102 reference sink copies are 204 fingers of W = 1 um and L = 20 um, the unit's own finger, in 17 rows of 12. Each row carries the stripes vss nb1 ns1 nb1 vss four fingers at a time (MNB1 MN1 MN1 MNB1), with every gate on ng. Every row is the same, and its pattern is symmetric about the row's centre, so both halves share one centroid. A row ends on vss at both sides, so its end dummies sit on vss with their gates. A dummy row of 14 fingers, every stripe and gate on vss, lies below the first row and above the last. The 102 cascodes (W = 0.5 um, L = 1 um) are one row on stripes ns1 aref ns1 above the sink block, with a dummy on ns1 at each end. All nb1 stripes of the block meet on one trunk and all ns1 stripes on another, so the copies share their intermediate nodes as the grouped schematic does.

The eight mirror units and the replica's ninth are one row of pfet_01v8 (W = 4 um, L = 4 um) on stripes vdd pd1 vdd ... pd1 vdd pd9. The eight units on pd1 sit together at the left, and the ninth at the right end. The left dummy sits on vdd and the right one on pd9, because a lone finger cannot share its drain stripe with the eight. The eight lvt cascodes lie in the row directly below, between two dummies on aref. The ninth cascode (pd9 to ncas) cannot share their diffusion, so it is a one-finger gencell beside them without dummies. The ncas replica (13 cascode copies on one diffusion and the L = 6 um triode device) sits beside the cascode row and has no dummies, since it only sets the sink VDS.

XR1 is one res_high_po_2p85 segment of L = 26.16 um beside the replica. XC1 (40 um by 40 um) is four MIM units of 20 um in parallel, because the generator stops at 30 um, and XC2 is one unit of 30 um. Both bottom plates are on vss.

In LVS, netgen merges parallel fingers, so the 102 drawn fingers of each sink half (in both orientations of their stripes), the 102 cascode fingers, the 8 mirror and cascode fingers and the 13 replica fingers each match their schematic device with mult = m = N. The dummies have every terminal on one net and are dropped.

| Item | Value |
|---|---|
| Size | 349.3 um by 155.9 um (54,459 um^2), the sink block 285 um by 118 um |
| Kit MOSFETs in the extracted netlist | 406 (338 drawn copies and 68 dummies) |
| Dummies | 34 at the sink rows' ends, 28 in the two dummy rows, 2 in the cascode row, 2 in the mirror row, 2 in the pmos cascode row |
| Other kit instances | 1 res_high_po_2p85, 5 cap_mim_m3_1 |

The schematic cell holds 7 MOSFET instances, so drawing the cell adds 399 to a deck that extracts it. Omitting the two dummy rows would save 28. Every row has its own guard ring, so the outer sink rows see the same diffusion a ring's width away as the inner ones.

## Copy ratio

benches/blocks/array_bias_copy.sp runs the extracted cell with bias_gen and trim_gain at code 8 (pins through 1 kOhm) from their schematic netlists, and one array unit, the drawn dac_unit extracted in the same configuration (signoff/array_bias.toml lists both cells). The unit is switched on into sum held at 0.7 V. The current fed into aref is the cell's supply current, measured through a 0 V source, less the ninth unit's current plus the trim current through its own 0 V source. The ninth unit's current is read from a copy of the ncas replica held at the cell's ncas by a voltage-controlled source. The figure copy_ppm is 102 times the unit current against that feed, less one. The operating point is solved with reltol = 1e-6 and vntol = 1 nV, since the default vntol of 1 uV on ng alone moves the unit current by about 20 ppm.

The smallest VDS - VDSAT is taken on the extracted cell too. Copies of the reference's upper sink half and of its cascode, driven by voltage-controlled sources at the cell's nodes ns1, nb1, ng, aref and ncas, run at exactly the bias of the drawn fingers, and their vdsat is read by name. The unit's own headroom is read on the schematic bench array_bias_op, since the extracted unit's devices have no names.

The first bench took its unit from the schematic dac_unit, whose devices carry nrd = nrs = 0.29/W, while Magic writes none on an extracted finger. With the kit's models a W = 1 um, L = 20 um sink at 78 nA carries 110 ppm less with those squares than without them at the same bias, and a W = 4 um, L = 4 um PMOS unit carries 780 ppm less, so that bench read -174.1, -196.6 and -163.7 ppm (`signoff run signoff/array_bias.toml` on the tree of commit 471a09c) and the row's limit of 250 ppm held mostly that difference. With the drawn unit the ratio compares like devices:

| Figure (signoff sim of array_bias_copy on the tree of commit 4eda05e with this bench) | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| copy_ppm (row array_bias_copy_error, limit -250 to 250) | 16.9 | -7.5 | 29.9 |
| current fed into aref at g = 8 (uA) | 8.0107 | 7.1804 | 9.1455 |
| unit current (nA) | 78.538 | 70.395 | 89.665 |
| unit cascode drain less aref (mV) | -17.04 | -55.41 | 7.27 |
| smallest VDS - VDSAT of the reference's devices (mV) | 107.41 | 102.5 | 114.69 |

The unit's output resistance (rout I_u of 1,640 V to 2,010 V, from dac_unit_dc) and the drain offset in the table account for -10, -28 and +4 ppm, which leaves +27, +20 and +26 ppm that were not traced. The row's limit of 250 ppm is a sixteenth of a gain trim step, since a copy error costs gain trim reach. The current fed into aref is 0.1 % above the schematic cell's (8.0031, 7.1735 and 9.1367 uA), because of the same squares on the PMOS units. In the macro the array's units stay schematics, so there the extracted reference and the schematic units stay about 170 ppm apart in gain before trim.

The schematic bench array_bias_op (benches/design.toml, bias stand-in of ten units and an ideal 10 uA) read a smallest VDS - VDSAT of 107.39, 107.39 and 108.14 mV at the three corners on the same tree.

## Design failures

The first bench took the ninth unit's current from a replica copy that carried the schematic's nrd and nrs, and read -350 ppm at tt. The copy carried 0.14 % less than the extracted replica. The copy now has the extracted fingers' parameters.
