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

## Switches to sum at the lowest supply

The switch that steers a bit into sum has its source on sum (0.7 V) and its body on vss, and its gate is driven to vdd. Its gate drive is therefore vdd - 0.7 V against a VT raised by the body effect, which at ss, -10 C leaves it in weak to moderate inversion. All four switches have the same size, so bit 3 puts 8 half-units (280 nA at ss) through one W = 0.42 um device, eight times the density of bit 0's switch. With sum held at 0.7 V and no mismatch, the drop across it is 19 mV at 1.6 V and 44 mV at 1.55 V, where BSIM puts it only 34 mV below its VDSAT. In a part whose switch has a high VT the switch saturates at 1.55 V, y3 climbs towards s3, and the bit's cascode and then its eight sources leave saturation. The bit loses current, which raises the output. This happens only while bit 3 steers into sum (o up to 7), and only at the low supply, so the trimmed offset moves between 1.6 V and 1.55 V in those parts. Nothing upstream of the switch can help, because a saturated switch sets the bit's current by itself.

The whole macro shows the shift on the tester's seeds 4 and 24. The runs used a deck outside the tree (not committed) with the cells of the tester's configuration (buffer and both trim DACs extracted), code 0, g = 8, ss, -10 C, resistors and MIM high, one operating point at 1.6 V and one at 1.55 V, on the netlists of commit bbe0ced (2026-12-26). A seed draws the same mismatch there as in the tester's deck, since the macro is the only instance with kit devices.

| Part | Shift of the code 0 output, 1.6 V to 1.55 V, o = 7 | The same, every o up to 7 | Every o from 8 |
|---|---|---|---|
| no mismatch | +0.045 mV | +0.05 mV to +0.08 mV | +0.01 mV to +0.04 mV |
| seed 4 | +1.194 mV | +1.19 mV to +1.23 mV | 0.00 mV to +0.03 mV |
| seed 24 | +0.605 mV | +0.61 mV to +0.64 mV | -0.01 mV to +0.02 mV |

They agree with the +1.19 mV and +0.61 mV that the design review reports for samples 4 and 24 of the CI run. In seed 4 at 1.55 V the drop across bit 3's switch is 768 mV, its cascode has VSD - VDSAT = -233 mV and its sources 8 mV, and the bit carries 7 % less than at 1.6 V.

Over mismatch the block bench on the schematic shows the same (trim_offset_dc, which prints switch_vds_max_mv, the largest drop across a conducting switch to sum over the 16 codes). The runs were `signoff sim benches/design.toml trim_offset_dc --corner CORNER --samples 300 -j 2` on commit f182bb1 (2026-12-26), the last with `--seed 2` as well.

| Run | switch_vds_max_mv, median | 95th percentile | Largest | Parts above 100 mV |
|---|---|---|---|---|
| ss_m10C_1v60 | 18.7 | 27.3 | 35.7 | 0 of 300 |
| ss_m10C_1v55 | 42.4 | 422.6 | 800.0 | 36 of 300 |
| ss_m10C_1v55, seed 2 | 43.7 | 259.6 | 783.8 | 33 of 300 |

A copy of the same deck that also printed each device's operating point (outside the tree, the 300 samples of seed 1) gave the table below. Every source and cascode of the other bits, the mirror unit and the NMOS diodes stayed saturated in every sample at both supplies, with at least 78 mV to spare. A half-unit moves the output by 1.96 mV.

| Figure over 300 samples, o = 0 to 7 | 1.6 V | 1.55 V |
|---|---|---|
| bit 3 switch VDS - VDSAT, median and largest | -91 mV, -49 mV | -39 mV, +738 mV |
| bit 3 cascode VSD - VDSAT, median and least | 472 mV, 453 mV | 400 mV, -258 mV |
| parts with the cascode out of saturation | 0 | 14 |
| parts with the sources out of saturation | 0 | 4 |
| step_min_hu, least | 0.666 | -0.839 |

The current into sum at o = 0 changes between the two supplies by -0.034 half-units in the median part, by at most -1.80 half-units (+3.5 mV at the output) in the worst, and by more than 0.08 half-units (0.16 mV) in 10 of the 300 parts.

### Proposed change

Each bit's pair of switches should be sized with its weight, 2^k fingers of W = 0.42 um, L = 0.5 um for bit k (W = 0.42, 0.84, 1.68 and 3.36 um, nf = 1, 2, 4 and 8). Every switch then carries one half-unit a finger, as bit 0's does now, and its VT spread shrinks with its area. Only the switches to sum need the width. The switches to vss grow with them so that each pair stays of one size. The cell is drawn, so the change belongs in both the schematic and the layout, where each bit slice's switch row gets 2^k fingers and the slice widens. It has not been made.

The change was simulated on a copy of the schematic netlist outside the tree, with the devices in the same order, so that each sample draws the same numbers as above.

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ss_m10C_1v55 | ff_70C_1v98 |
|---|---|---|---|---|
| switch_vds_max_mv, now | 5.37 | 19.12 | 44.03 | 4.03 |
| switch_vds_max_mv, proposed | 0.67 | 2.20 | 4.05 | 0.52 |
| isum_o15_na, now | -0.0031 | -0.0028 | -0.0028 | -0.0103 |
| isum_o15_na, proposed | -0.0041 | -0.0029 | -0.0029 | -0.0246 |

The other figures of trim_offset_dc agree to four digits. Over the 300 samples at ss_m10C_1v55 the largest drop is 8.6 mV (8.9 mV with seed 2), bit 3's cascode keeps at least 425 mV, and the current at o = 0 changes between 1.6 V and 1.55 V by -0.032 to -0.037 half-units in every part. With the switches of the extracted cell widened in the same way, the whole-macro deck moves seeds 4 and 24 by +0.038 mV and +0.021 mV at o = 7. The extra leakage out of sum is 14 pA at ff, 70 C.

## Design failures

None so far.
