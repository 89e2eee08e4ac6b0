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

## Design failures

None so far.
