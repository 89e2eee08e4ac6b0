# trim_offset

The offset trim is a 4-bit binary current DAC on sum. It pushes (15 - o) half-units of I_u/2 = I_ref/255 into sum, where o is the code on b3..b0, so each code above 8 takes one half-unit out of sum and raises the output by 1.96 mV. Every half-unit is a separate source device that is never switched off. A unit that is not wanted at sum is steered to vss, and a cascode keeps its current the same in both positions.

## Ports

| Pin | Direction | Note |
|---|---|---|
| vdd, vss | supply | |
| pbias, pcas | input | from bias_gen |
| sum | output | held at 0.7 V by the buffer |
| b0 to b3 | input | trim code o, b0 is the LSB, CMOS levels |

## Circuit

The half-unit current is derived from one mirror unit (1 uA) in two exact ratios of identical devices. The unit feeds three nfet_01v8 diodes (W = 2, L = 8) in parallel, and two equal devices copy 2/3 uA into a bank of 17 pfet_01v8 diodes (W = 2, L = 8). Each bank device then carries 2/51 uA, which is I_ref/255. The 15 source devices are copies of the bank device, grouped 1, 2, 4 and 8 per bit, and each group has one pfet_01v8_lvt cascode on pcas with one finger per source.

Each bit has an nfet_01v8 switch to sum and one to vss (W = 0.42, L = 0.5). A high bit turns on the switch to vss. The gates are driven by two static inverters per bit from the b pin. The off switches to sum leak 3 pA out of sum at tt and 10 pA at ff, 70 C (isum_o15_na in the table below).

The block draws about 2.3 uA from vdd (1 uA unit, 0.67 uA bank, 0.59 uA sources).

## Results

From trim_offset_dc, bias_gen and the trim with sum held at 0.7 V (signoff sim runs on commit 396e515 (2026-12-25), one bench at one corner a run, at each corner and at ss_m10C_1v60 with --at vdd=1.55):

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 | ss_m10C_1v60 at 1.55 V |
|---|---|---|---|---|
| half_unit_na (I_ref/255) | 39.25 | 35.26 | 44.71 | 35.26 |
| isum_o0_na | 588.9 | 521.6 | 677.4 | 520.4 |
| isum_o8_na | 274.8 | 243.4 | 316.1 | 242.9 |
| isum_o15_na | -0.003 | -0.003 | -0.010 | -0.003 |
| step_min_hu | 1.0003 | 0.9864 | 1.0100 | 0.9841 |
| step_max_hu | 1.0003 | 0.9865 | 1.0101 | 0.9842 |

Every step removes current from sum. The steps are equal to four digits because the run has no mismatch. From the kit's mismatch coefficient, a half-unit should vary by about 3 % a device. This has not been simulated.

## Design failures

None so far.
