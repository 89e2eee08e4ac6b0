# Gain trim

trim_gain changes the current in the array reference branch, and with it every array unit, in steps of 1/256 of the nominal 8 uA. It pushes g steps of I_s = 31.25 nA into aref and always pulls a fixed 8 I_s out of it, so its net current is (g - 8) I_s and code 8 is neutral by construction. The array reference then carries 8 uA + (g - 8) I_s, which scales the span by 1 + 0.0039 (g - 8) and leaves the code 0 output unchanged.

One PMOS mirror unit (pfet_01v8 W = 4 um, L = 4 um with a pfet_01v8_lvt cascode) feeds 1.0 uA into a diode of four nfet_01v8 units (W = 1 um, L = 8 um), so each unit carries 250 nA. One copy pulls the fixed 250 nA (8 I_s) from aref. Another copy feeds a diode of eight pfet_01v8 units (W = 2 um, L = 8 um) at 31.25 nA each, and the step sources are copies of that PMOS unit: 1, 2, 4 and 8 units for b0 to b3. Because the eight b3 units copy the eight diode units, the pushed current at code 8 equals the pulled one except for mismatch and the small VDS difference of the two NMOS copies.

Each bit has a pair of pfet_01v8_lvt switches (W = 1 um, L = 0.35 um). The switch with gate bn steers the bit's units into aref, and the one with gate bb dumps them into vss. Their common node stays near 0.75 V in both states, so the unit current does not depend on the steering. Two minimum inverters a bit make bn and bb from the b pin.

The step is 1/32 of a PMOS unit, 0.39 % of the 8 uA that array_bias's eight mirror units put into aref, which is 2.3 % below the nominal 0.4 % and inside the step rows of signoff/trim_gain.toml (0.355 % to 0.434 %). The reach is -3.13 % (g = 0) to +2.73 % (g = 15). The diode had eight units while array_bias had four mirror units; when the array reference doubled, the diode was halved so that the step stayed the same fraction of it.

## Ports

| Port | Direction | Level | Note |
|---|---|---|---|
| vdd, vss | supply | 1.6 V to 1.98 V | draws 1.0 uA plus the diode branch's 250 nA |
| pbias, pcas | input | from bias_gen | one PMOS unit |
| aref | inout | about 0.7 V | net (g - 8) I_s into the node |
| b0 to b3 | input | CMOS | g, b0 is the LSB |

## Results

From trim_gain_dc in `signoff run signoff/trim_gain.toml` on the netlists and layout script of commit 0b0d72c, run just before that commit on the same files (2026-12-26, SIGNOFF PASS), on the extracted cell, with array_bias loading aref and the bias stand-in of the block benches. Steps are in percent of the current at g = 8.

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| iaref_g0_ua | 7.7486 | 7.7445 | 7.7507 |
| iaref_g8_ua | 7.9999 | 7.9919 | 8.0049 |
| iaref_g15_ua | 8.2198 | 8.2085 | 8.2274 |
| step_min_pct | 0.3925 | 0.3868 | 0.3969 |
| step_max_pct | 0.3927 | 0.3871 | 0.3971 |

The systematic error of the neutral point is 0.00 % at tt (limit 0.1 %), -0.10 % at ss and +0.06 % at ff. A step is 31 nA of the 8 uA at aref, and ngspice's default Newton tolerance (1e-3 of the current) is a quarter of that, so a step can read up to about 2.5 % off; at the crossing ss_70C_1v60 the bench read 0.380 % to 0.400 %, and 0.3899 % to 0.3901 % with reltol = 1e-6 (doc/crossings.md). The corner values include the PMOS copy of the stand-in. Mismatch was not simulated for this block; its steps over 300 samples are in doc/notes/model_records.md. At the lowest supply, ss_m10C_1v55, every current source in the cell stays saturated at g = 0, 8 and 15: VDS - VDSAT is 98 mV for the mirror unit, as for the other mirror units, and at least 0.34 V for the NMOS diodes, their copies and the step sources (a direct ngspice run of that crossing's trim_gain_dc deck with operating-point prints, 2026-12-26). The switches that conduct work in triode, as intended.

## Design failures

The figures below come from runs of the earlier versions that they describe, made in earlier sessions; those versions are no longer in the tree and were not run again.

The diode of eight nfet_01v8 units (commits up to 1dc0265) matched array_bias's four mirror units. When those became eight to narrow the gain spread before trim, the diode kept its step at 0.39 % only by going to four units (doc/notes/dac_array.md).

The first version built the diodes and step sources as multi-finger devices (nf = 2 to 8). The step sources of bit 1 hit a fatal BSIM4 parameter check (negative Vsat in their model bin) after an alter at ss, -10 C, and in the DC sweep the smallest step at ss read 0.359 %, just outside the 10 % tolerance. Every device is now a separate nf = 1 unit, and the steps at ss are 0.387 % to 0.388 %.
