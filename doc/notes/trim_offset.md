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

Each bit k steers its sources through a pair of nfet_01v8 switches, one to sum and one to vss, each of 2^k fingers of W = 0.42 um, L = 0.5 um (W = 0.42, 0.84, 1.68 and 3.36 um in all). Every finger therefore carries one half-unit, whichever bit it belongs to. A high bit turns on the switch to vss. The gates are driven by two static inverters per bit from the b pin. The off switches to sum leak 4 pA out of sum at tt and 25 pA at ff, 70 C (isum_o15_na in the table below), about 0.06 % of a half-unit.

The block draws about 2.3 uA from vdd (1 uA unit, 0.67 uA bank, 0.59 uA sources).

## Switch headroom

The switch to sum has its source on sum (0.7 V), its body on vss and its gate at vdd, so its gate drive is least at ss, -10 C and the lowest supply. The table is for one finger carrying one half-unit (35.2 nA) at ss, -10 C, 1.55 V. The estimate takes the model's vth0 of the bin, a uniform channel doping (ndep = 1.7e17 cm^-3, toxe = 4.15 nm, so gamma = 0.29 V^0.5 and 2 phi_F = 0.90 V at 263 K), n = 1.3, UT = 22.7 mV and an electron mobility of 300 cm2/Vs. The BSIM column comes from the kit's model on one device with its source at 0.7 V, its gate at 1.55 V and the half-unit forced into its drain (a deck outside the tree).

| Quantity | Estimate | BSIM |
|---|---|---|
| VGS = vdd - vsum - VDS | 0.85 V | 0.850 V |
| VT at VSB = 0 | 0.68 V | 0.680 V |
| body effect at VSB = 0.7 V, gamma (sqrt(2 phi_F + VSB) - sqrt(2 phi_F)) | 90 mV | 135 mV |
| VT | 0.77 V | 0.815 V |
| Vgsteff = n UT ln(1 + exp((VGS - VT) / (n UT))), at the BSIM VT | 43 mV | |
| VDSAT, about Vgsteff + 2 UT | 88 mV | 78 mV |
| channel conductance at small VDS, mu Cox (W/L) Vgsteff | 9 uS | 8.4 uS |
| VDS at one half-unit | 3.9 mV | 4.1 mV |

The binned model raises VT by half as much again as the uniform-doping estimate, so its VT is used for VDSAT. With 35 mV of VGS - VT the switch is in moderate inversion, and at one half-unit a finger it works at 5 % of its VDSAT. The same device with eight half-units, as bit 3's single switch carried them, drops 45 mV, 58 % of VDSAT.

The kit's VT mismatch coefficient for nfet_01v8 (3.36 mV um) gives a sigma of 7.3 mV for one finger and 2.6 mV for bit 3's eight together. A finger 3 sigma high keeps about 13 mV of its overdrive, and the estimate above then puts its drop near 6 mV. The largest drop over the 300 samples below is 8.6 mV.

## Layout

The switch row holds one slice per bit, bit 0 at the left. A slice contains the two NMOS devices of the code inverters, the switch to sum and the switch to vss, each in its own guard ring, abutted ring to ring, with the PMOS devices of the inverters in the row above. A slice is as wide as its four devices (7.02, 8.60, 11.76 and 18.08 um, 45.5 um in all) and still fits under the source array, so the cell's area does not change.

On the switch to sum the diffusion stripes alternate between sum and y, with y on both outer stripes. Its last stripe is bridged on met1 to the first stripe of the switch to vss, which is y as well. The vss stripes of the switch to vss reach the guard ring above on met2, except bit 0's single one, which is tied to the ring beside it. The gate via of the switch to sum sits over its first finger, left of the inverter above it, and that of the switch to vss over the bridged stripe, away from the met2 ties. The switches' ring contacts cover 90 % of the top side, because at 100 % the mcon rows of two abutting four-finger rings end 0.17 um apart across their shared side.

## Results

From trim_offset_dc, bias_gen and the trim with sum held at 0.7 V, on the schematic netlists (`signoff sim benches/design.toml trim_offset_dc --corner CORNER -j 2`, one run at each corner, commit df7828f, 2026-12-26):

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ss_m10C_1v55 | ff_70C_1v98 |
|---|---|---|---|---|
| half_unit_na (I_ref/255) | 39.24 | 35.20 | 35.20 | 44.78 |
| isum_o0_na | 588.8 | 520.8 | 519.6 | 678.5 |
| isum_o8_na | 274.8 | 243.0 | 242.5 | 316.6 |
| isum_o15_na | -0.0041 | -0.0029 | -0.0029 | -0.0246 |
| step_min_hu | 1.0003 | 0.9864 | 0.9841 | 1.0100 |
| step_max_hu | 1.0003 | 0.9865 | 0.9842 | 1.0101 |
| switch_vds_max_mv | 0.67 | 2.20 | 4.05 | 0.52 |

Every step removes current from sum. The steps are equal to four digits because the runs have no mismatch. A copy of the ss_m10C_1v55 deck outside the tree, which also printed operating points, gives drops of 4.05, 3.57, 3.38 and 3.30 mV across the switches to sum of bits 0 to 3 at o = 0, and 439 mV of VSD - VDSAT on bit 3's cascode.

`signoff run -j 2 signoff/trim_offset.toml` on commit df7828f (2026-12-26) ended SIGNOFF PASS with the cell extracted (capacitance only). Its area is 3974.4 um2.

| Figure of the extracted cell | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| step_min_hu | 1.0011 | 0.9871 | 1.0109 |
| step_max_hu | 1.0011 | 0.9871 | 1.0109 |
| isum_o15_na | -0.0118 | -0.0105 | -0.0387 |
| switch_vds_max_mv | 0.65 | 2.18 | 0.48 |

Its row trim_offset_switch_drop holds switch_vds_max_mv at 50 mV or less at ss_m10C_1v60 with vdd = 1.55 V in each of 40 fixed-seed samples. The 40 values lie from 3.71 mV to 7.48 mV.

## Mismatch

Over 300 fixed-seed samples on the schematic (`signoff sim benches/design.toml trim_offset_dc --corner CORNER --samples 300 -j 2`, the last with `--seed 2` as well, commit df7828f, 2026-12-26), every switch keeps its drop far below its VDSAT:

| Run | switch_vds_max_mv, median | 95th percentile | Largest | step_min_hu, least |
|---|---|---|---|---|
| ss_m10C_1v60 | 2.24 | 3.10 | 3.73 | 0.666 |
| ss_m10C_1v55 | 4.16 | 6.59 | 8.56 | 0.664 |
| ss_m10C_1v55, seed 2 | 4.14 | 6.10 | 8.91 | 0.644 |

The least step is set by the mismatch of the sources, and it is the same at both supplies. The current into sum at o = 0 changes between 1.6 V and 1.55 V by -0.032 to -0.037 half-units in every one of the 300 parts (median -0.034).

## Design failures

### Bit 3's switch to sum saturated at the lowest supply

The switch that steers a bit into sum has its source on sum (0.7 V) and its body on vss, and its gate is driven to vdd. Its gate drive is therefore vdd - 0.7 V against a VT raised by the body effect, which at ss, -10 C leaves it in weak to moderate inversion. The four switches had one size (W = 0.42 um, L = 0.5 um), so bit 3 put 8 half-units (280 nA at ss) through one W = 0.42 um device, eight times the density of bit 0's switch. With sum held at 0.7 V and no mismatch, the drop across it was 19 mV at 1.6 V and 44 mV at 1.55 V, where BSIM put it only 34 mV below its VDSAT. In a part whose switch has a high VT the switch saturates at 1.55 V, y3 climbs towards s3, and the bit's cascode and then its eight sources leave saturation. The bit loses current, which raises the output. This happens only while bit 3 steers into sum (o up to 7), and only at the low supply, so the trimmed offset moves between 1.6 V and 1.55 V in those parts. Nothing upstream of the switch can help, because a saturated switch sets the bit's current by itself.

The whole macro showed the shift on the tester's seeds 4 and 24. The runs used a deck outside the tree (not committed) with the cells of the tester's configuration (buffer and both trim DACs extracted), code 0, g = 8, ss, -10 C, resistors and MIM high, one operating point at 1.6 V and one at 1.55 V, on the netlists of commit bbe0ced (2026-12-26). A seed draws the same mismatch there as in the tester's deck, since the macro is the only instance with kit devices.

| Part | Shift of the code 0 output, 1.6 V to 1.55 V, o = 7 | The same, every o up to 7 | Every o from 8 |
|---|---|---|---|
| no mismatch | +0.045 mV | +0.05 mV to +0.08 mV | +0.01 mV to +0.04 mV |
| seed 4 | +1.194 mV | +1.19 mV to +1.23 mV | 0.00 mV to +0.03 mV |
| seed 24 | +0.605 mV | +0.61 mV to +0.64 mV | -0.01 mV to +0.02 mV |

They agree with the +1.19 mV and +0.61 mV that the design review reports for samples 4 and 24 of the CI run. In seed 4 at 1.55 V the drop across bit 3's switch was 768 mV, its cascode had VSD - VDSAT = -233 mV and its sources 8 mV, and the bit carried 7 % less than at 1.6 V.

Over mismatch the block bench on the schematic showed the same (trim_offset_dc, which prints switch_vds_max_mv, the largest drop across a conducting switch to sum over the 16 codes). The runs were `signoff sim benches/design.toml trim_offset_dc --corner CORNER --samples 300 -j 2` on commit f182bb1 (2026-12-26), the last with `--seed 2` as well.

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

The current into sum at o = 0 changed between the two supplies by -0.034 half-units in the median part, by at most -1.80 half-units (+3.5 mV at the output) in the worst, and by more than 0.08 half-units (0.16 mV) in 10 of the 300 parts.

The fix sizes each bit's pair with its weight, 2^k fingers of W = 0.42 um, L = 0.5 um for bit k (Circuit and Layout above). Every switch then carries one half-unit a finger, as bit 0's did, and its VT spread shrinks with its area. Only the switches to sum need the width, but the switches to vss grow with them so that each pair stays of one size.

The sizing was first simulated on a copy of the schematic netlist outside the tree, with the devices in the same order so that each sample draws the same numbers as above, and the committed schematic gives the same figures (Results and Mismatch). Against the figures of the old cell recorded with the analysis, on the same bench and corners:

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ss_m10C_1v55 | ff_70C_1v98 |
|---|---|---|---|---|
| switch_vds_max_mv, before | 5.37 | 19.12 | 44.03 | 4.03 |
| switch_vds_max_mv, after | 0.67 | 2.20 | 4.05 | 0.52 |
| isum_o15_na, before | -0.0031 | -0.0028 | -0.0028 | -0.0103 |
| isum_o15_na, after | -0.0041 | -0.0029 | -0.0029 | -0.0246 |

The other figures of trim_offset_dc agree to four digits. On the scratch copy, bit 3's cascode kept at least 425 mV over the 300 samples at ss_m10C_1v55, and with the switches of the extracted cell widened in the same way the whole-macro deck moved seeds 4 and 24 by +0.038 mV and +0.021 mV at o = 7. The whole macro has not been rerun with the drawn cell. The extra leakage out of sum is 14 pA at ff, 70 C on the schematic.
