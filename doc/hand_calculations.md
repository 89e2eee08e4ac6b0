# Hand calculations

These are the first-order numbers that the blocks were sized from, before any simulation. Simulated figures are in the README and the block notes.

## Transfer and steps

The buffer holds sum at vsum, so the output is

    Vout = vsum + Rf * (I_pulled - I_pushed)

With I_ref = vref/Rb = 10 uA pushed into sum at code 0 and Rf = Rb, code 0 sits at 0.7 V - 0.5 V = 0.2 V. The array pulls c units of I_u = 2 I_ref/255 = 78.43 nA, so code 255 pulls 20 uA and sits at 1.2 V. One LSB is 1.0 V/255 = 3.922 mV. Every term scales with Rf/Rb and with mirror ratios, so the absolute sheet resistance of res_high_po drops out.

| Quantity | Value |
|---|---|
| LSB | 3.922 mV |
| Offset trim step (I_u/2 into Rf) | 1.961 mV |
| Gain trim step (32 nA in the 8 uA array reference) | 0.4 % of span |
| Rb, Rf (16 segments of res_high_po_2p85, L = 26.16 um) | 49.97 kOhm at tt |

The trim codes are o = 8 - round(offset/1.961 mV) and g = 8 - round(gain error/0.4 %), clamped to 0 and 15.

## Shared PMOS unit

The mirror unit is a pfet_01v8 of W = 4 um, L = 4 um under a pfet_01v8_lvt cascode of W = 4 um, L = 1 um, at 1 uA. The unit_devices bench (signoff sim runs on commit 396e515 (2026-12-25), one bench at one corner a run, at each corner, VSD of 0.9 V) puts its VSG at 1.18 V (tt, 27 C), 1.24 V (ss, -10 C) and 1.11 V (ff, 70 C). At ss, -10 C, 1.6 V this leaves pbias at about 0.36 V, which the bias OTA's NMOS side can still reach. Its VT mismatch is 5.86 mV um / 4 um = 1.5 mV a unit, so a ten-unit copy matches to about 0.5 %, which only sets the untrimmed offset.

## Array unit

The unit sink is an nfet_01v8 of W = 0.5 um and L = 20 um at 78.4 nA. The same bench puts its VGS at 0.708 V (tt), 0.748 V (ss, -10 C) and 0.665 V (ff, 70 C) with 0.25 V of VDS, about 0.1 V of overdrive. The VT mismatch of 3.36 mV um over sqrt(10 um2) is 1.06 mV, and with gm/I near 2/(0.15 V) the unit current mismatches by about 1.4 %, inside the 1.5 % that keeps the MSB step's DNL near 16 x 1.4 % = 0.23 LSB.

## Headroom at ss, -10 C, 1.6 V

These are the plan's hand figures. The block notes give the simulated margins. An operating point of the whole macro at ss, -10 C, 1.6 V, at codes 0 and 255 with both trims at 8, left every conducting device (above 20 nA) that is not a switch, a triode replica or a start-up device at least 93.5 mV above its VDSAT (|VDS| - |VDSAT| of each of the 1414 kit MOSFETs, printed by ngspice as @device[vds] and @device[vdsat]). The least margins were the PMOS units of array_bias (93.5 mV to 96.2 mV), the other pbias mirror units (96.7 mV to 99.3 mV) and the array's unit sinks (102.6 mV), at both codes. The devices left out were the trim and unit switches that conduct, array_bias's triode replica MR1 and bias_gen's start-up devices MSU1 and MSD. That operating point was run once, outside CI, on commit 396e515 (2026-12-25): the kit models, cell netlists and top of the deck that `signoff sim signoff/barrel_trim.toml tester --corner ss_m10C_1v60` wrote, with DC sources on the code and trim pins in place of the tester's steps. That scratch deck and its device list are not committed.

| Path | Need | Have |
|---|---|---|
| Unit sink, cascode and switch below sum | 0.45 V | 0.7 V |
| PMOS unit and lvt cascode above sum | 0.5 V | 0.9 V |
| pcas above vss | 0.15 V | about 0.4 V with the lvt cascode |
| Output device gate drive at 180 uA | VSG 1.3 V or less | 1.3 V |

## Current at code 255, tt

These are the plan's shares. The supply bench measured 232.5 uA in all (README).

| Branch | uA |
|---|---|
| Bias generator | 16 |
| Half-scale source | 10 |
| Array reference, trims | 8 |
| Buffer | 66 |
| Load at 1.2 V and Rf | 130 |
| Total (limit 360) | 230 |

## Tester run time

A tester run was planned as five operating points and DC sweeps of 16, 16 and 256 points on about 1,400 MOSFETs. At about 50 ms a point that is about 15 s of CPU, within the 30 s that the 120 mismatch runs (60 CPU-minutes on 8 cores) allow. The estimate missed two costs. Every code of a DC sweep needed gmin stepping, so the codes are now stepped in a transient, and ngspice spends about 33 s expanding the kit's device subcircuits before the first analysis. The measured run times are in the README.
