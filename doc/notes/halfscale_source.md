# halfscale_source

The half-scale source pushes 248/255 of I_ref into sum. With the offset trim's 7 half-units at o = 8 the two blocks put exactly I_ref (255 half-units of I_u/2) into sum, which sets the output to the middle of its span before the array pulls any current.

## Ports

| Pin | Direction | Note |
|---|---|---|
| vdd, vss | supply | |
| pbias, pcas | input | from bias_gen |
| sum | output | held at 0.7 V by the buffer |

## Ratio

One mirror unit carries I_ref/10, which is 25.5 half-units, so 248 half-units are 9 whole units plus 18.5 half-units (37/51 of a unit, 0.7255 uA at tt). The source is built as nine whole units and one fractional leg. The leg is a pfet_01v8 of L = 4 and W = 2.51 with a unit cascode, the same gate and the same VSD as the units.

The width was chosen by simulation in an earlier session. A width scaled by the ratio (W = 2.9) gives 0.80 of a unit instead of 0.725, because the narrow device has a different VT. A length-scaled leg (W = 4, L = 5.5) was also tried and moved by 1.3 % between ss and ff, against 0.3 % for the narrow one.

The systematic error of the pair of blocks at o = 8, from halfscale_op (signoff sim runs on commit 396e515 (2026-12-25), one bench at one corner a run, at each corner and at ss_m10C_1v60 with --at vdd=1.55), is within the 0.25 half-unit target at every corner:

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 | ss_m10C_1v60 at 1.55 V |
|---|---|---|---|---|
| iref_ua (Rb current) | 10.008 | 8.990 | 11.402 | 8.990 |
| ihalf_ua | 9.731 | 8.747 | 11.079 | 8.747 |
| isum_o8_ua | 10.006 | 8.990 | 11.396 | 8.990 |
| error_o8_hu | -0.044 | -0.0003 | -0.137 | -0.019 |
| headroom_mv | 123 | 96 | 153 | 95 |

headroom_mv is the smallest VSD - VDSAT over the half-scale units, the fractional leg and the offset trim's sources and cascodes.

With mismatch (20 samples at tt, in an earlier session) error_o8_hu has a sigma of 2.1 half-units, 0.8 % of I_ref. This is the unit device's own mismatch (W = 4, L = 4, about 1.5 % a unit), averaged over ten units on each side, and it is twice the 0.4 % budget. By the square-root law, four times the unit's gate area would meet it (not simulated).

The block adds about 0.75 pF of gate load to pbias and about 30 fF (together with trim_offset) to sum.

## Layout

layout/halfscale_source.tcl draws the ten copies and their cascodes as one row of columns, each column a copy (pfet_01v8, W = 4, L = 4, one finger) above its lvt cascode (W = 4, L = 1). The copies abut on shared n-tap rings, with a dummy copy at each end whose gate, source and drain are tied to vdd. The cascodes sit below at the same pitch on rings of their own, and one n-well covers both lines. Every copy's drain reaches its own cascode's source on met2, pbias and pcas are met1 gate lines along the two lines, and the cascode drains meet on a met3 rail for sum. A p-tap strip under the rail carries vss.

The copies are not common-centroid, since nine whole units cannot sit symmetrically about one leg. The fractional leg XMPF takes the sixth of the ten active slots, with five whole units to its left and four to its right, which leaves the current-weighted centroid of the copy 0.014 of the 5.43 um pitch (0.08 um) from the row's centre. XMPF is aligned to the top of the row, so that its gate contact meets the pbias line, and its ring sides carry no contacts, because contacts there would fall out of step with those of its taller neighbours.

Every schematic device is one drawn finger, so LVS matches them one to one. The extracted netlist holds 22 kit devices (20 and 2 dummies), and the cell measures 961 um^2 (65.7 um by 14.6 um, well included).

The row halfscale_copy_ratio is the current into sum (held at 0.7 V) over I_ref, divided by 248/255. Its limit of 0.1 % is the pair's systematic target of 0.25 half-units at o = 8 taken over 248 half-units. I_ref is read on a copy of bias_gen's ten reference unit pairs in the bench, with their drains held at fb, and bias_gen itself comes from its schematic. The copy is written without nrd and nrs, as Magic extracts the drawn fingers. The first version of the bench took I_ref from bias_gen's schematic devices, which carry nrd = nrs = 0.29/W, and read 1.0006, 1.0012 and 0.99995. The 0.08 % between that and the schematic's figure at every corner was the source resistance alone (the schematic of this cell with nrd and nrs removed gave 1.0012 at ss_m10C_1v60 in a scratch run), so the row compared unlike devices and missed at ss by 0.02 %. In the macro every PMOS copy of I_ref is extracted, bias_gen's units too, so the difference cancels there. From `signoff run signoff/halfscale_source.toml` on the tree of commit d786897 (SIGNOFF PASS):

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| copy_ratio, extracted | 0.99982 | 1.0004 | 0.99916 |
| copy_ratio, schematic (`signoff sim ... --schematic`, first bench) | 0.99981 | 1.0004 | 0.99916 |

The same bench with sum at 0.5 V (the VSD of the reference units, whose drains sit at fb = vref) and at 0.9 V shows the copy's finite output resistance. On the schematic the ratio reads 1.0000, 1.0007 and 0.9993 at 0.5 V, so the 0.2 V of VDS difference costs 0.02 % to 0.03 %, and the rest of the spread between corners is the fractional leg's narrow-width VT.

## Design failures

The first drawing abutted the short fractional copy on rings with contacts on all sides, and its side contacts overlapped its neighbours' out of step (18 licon.2 errors). The fractional copy's rings now have no side contacts.

The gencells' rings carry li but no mcon, so a met1 line over the ring tops did not reach the rings and LVS found vdd split from the wells. The vdd line now has an mcon strip along the ring.
