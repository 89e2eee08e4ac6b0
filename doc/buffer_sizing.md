# Output buffer sizing

The buffer is a two-stage Miller OTA closed around Rf. Its non-inverting input is vsum and its inverting input is sum, where the array, the half-scale source and the trims meet. Rf (16 res_high_po_2p85 segments, L = 26.16 um, 50 kOhm at tt) runs from sum to out with Cf (2.0 pF MIM) across it, so out = vsum + Rf (I_pulled - I_pushed). The output spans 0.2 V to 1.2 V into 10 kOhm and 10 pF.

| Device | Type | W / L (um), fingers | Current (tt) | Role |
|---|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 40 / 1, 4 | 6 uA | input pair, weak inversion (M1 gate on sum, M2 gate on vsum) |
| M1C, M2C | nfet_01v8_lvt | 40 / 0.5, 4 | 6 uA | input cascodes, gate on nclamp |
| M3, M4 | pfet_01v8_lvt | 16 / 4, 2 | 6 uA | mirror load |
| M5 | nfet_01v8 | 24 / 1, 6 | 12 uA | tail |
| M6 | pfet_01v8_lvt | 128 / 1, 32 | 56 to 183 uA | output device |
| M7 | nfet_01v8 | 100 / 1, 25 | 48 to 55 uA | output sink |
| M8 | nfet_01v8 | 4 / 1 | 2 uA | bias diode, one finger of M5 and M7 |
| M10 to M13 | pfet_01v8, pfet_01v8_lvt | 4 / 4, 4 / 1 | 2 x 1 uA | two cascoded mirror units into M8 |
| M20, M21 | pfet_01v8 | 4 / 4 | 2 x 1 uA | two mirror units into the clamp replica, without cascode |
| M24 | nfet_01v8_lvt | 4 / 1 | 2 uA | clamp replica, diode |
| M25 | nfet_01v8_lvt | 16 / 1, 4 | off (below 20 nA) | clamp from vdd to sum |
| R1, R2 | res_high_po_2p85 | 2.85 / 26.16 each | | Rz, 6.2 kOhm |
| R30 to R34 | res_high_po_0p69 | 0.69 / 96 each | 2 uA | clamp level, 230 kOhm |
| C1 | cap_mim_m3_1 | 50 x 50 | | Cc, 5.0 pF |
| C2 | cap_mim_m3_1 | 31.5 x 31.5 | | Cf, 2.0 pF |
| C3 | cap_mim_m3_1 | 16 x 16 | | nclamp decoupling, 0.5 pF |

## Ports

| Pin | Direction | Level | Note |
|---|---|---|---|
| vdd, vss | supply | 1.6 V to 1.98 V | |
| vsum | input | 0.7 V | gate only |
| sum | inout | 0.7 V | held at vsum within 0.75 mV |
| out | output | 0.2 V to 1.2 V | |
| pbias, pcas | input | from bias_gen | gates of four pfet_01v8 W = 4 L = 4 and two pfet_01v8_lvt W = 4 L = 1 |

## Loop design

The sizing follows the low-speed route of the Miller OTA design plan in "Principle of Analog Integrated Circuit Design: Systematic Design of Operational Amplifiers" (Fudan lecture), slide "Miller OTA design for low speed". With GBW = gm1 / (2 pi Cc) and the non-dominant pole f_nd = gm6 / (2 pi CL) x Cc / (Cc + Cn1), the ratios alpha = CL / Cc, beta = Cc / Cn1 and gamma = f_nd / GBW give

    f_T6 = gm6 / (2 pi Cn1) >= gamma alpha (1 + beta) GBW = 2 x 2 x 4 x GBW = 16 GBW

The load seen by M6 is 10 pF, 0.1 pF of wire, about 0.2 pF of drains and Cf in series with the summing node (2 pF with 1.2 pF, 0.75 pF), so CL is about 11 pF. Cc = 5 pF gives alpha = 2.2. A GBW of 4.4 MHz then asks for f_T6 of 70 MHz and gm1 = 2 pi x 4.4 MHz x 5 pF = 138 uS. In weak inversion gm/I is 22 /V to 25 /V for the lvt pair, so each input device carries 6 uA (tail 12 uA), and the measured gm1 is about 130 uS at tt.

The output device is sized at its code-0 current (about 56 uA at tt, 61 uA at ff, 70 C), where gm6 is lowest. With W = 128 um and L = 1 um, gm6 is 0.66 mS to 0.74 mS there and Cgg is 0.46 pF. With the Rz and drain capacitances, Cn1 is about 0.6 pF, so f_T6 is about 170 MHz (more than 16 GBW) and beta is about 8, well above 3. At ff, 70 C, MIM low (Cc = 4.5 pF), f_nd is 0.66 mS / (2 pi x 11 pF) x 4.5 / 5.1 = 8.4 MHz.

The loop does not cross over at GBW. Sum sees Cf towards out and about 1.2 pF to ground, so the feedback factor falls from 1 to Cf / (Cf + Csum) = 0.62 above the pole-zero pair at 1.0 MHz and 1.6 MHz, and the loop crosses over at 2.2 MHz to 2.9 MHz. Gamma referred to that crossover is 3.4 at ff, 70 C, code 0. The pole-zero pair costs about 10 degrees at the crossover.

Rz is two Rf segments (6.2 kOhm at tt, 5.5 kOhm at ff), at least 3.6 times 1/gm6 at code 0 at every corner. Its zero, 1 / (2 pi Cc (Rz - 1/gm6)), sits in the left half-plane at 6.6 MHz at tt, near f_nd, and returns most of the phase that f_nd takes.

At 180 uA and ss, -10 C, 1.6 V, VSG6 is 0.81 V. The first stage keeps its gain only while M2C stays saturated, which holds n1 above v(x2) + VDSAT of M2C, 0.54 V there, so VSG6 can reach 1.06 V with the loop's gain, 0.24 V more than it needs. The stage can pull n1 on down to 0.15 V, but only with M2C and M2 in triode, where the loop has no gain left. Because M6 is lvt, the load M3 and M4 is lvt as well, so n1 sits near vdd - VSG3 at every corner and M4 stays saturated (VSD4 is 0.41 V at its lowest, ff, code 0).

The lvt pair alone has gm/gds of about 70, which gives 45 dB of first-stage gain. M1C and M2C cascode the pair, with their gate on nclamp (about 1.04 V at tt), which keeps VDS of M1 and M2 near 0.3 V. The second stage gain is set by the 8.3 kOhm of the load and Rf, about 14 dB at code 0. The DC loop gain is 57 dB to 73 dB.

## Slew, settling and the summing node

The slew rate is I_tail / Cc, 2.4 V/us at tt and 1.9 V/us at ss, -10 C, 1.6 V (10.5 uA, 5.6 pF). With the settling estimate of the lecture slide "Slew rate and settling time", t = V/SR + 7 / (2 pi BW), where the closed-loop bandwidth is set by Rf Cf (125 ns at ss with R and C high):

    t = 1 V / 1.9 V/us + 7 x 125 ns = 0.53 us + 0.88 us = 1.41 us

The bench measures 1.12 us to 1.17 us there, since part of the step passes through Cf before the OTA slews.

While the OTA slews, Cf can deliver only Cf x SR (about 4 uA) of the 20 uA that the array switches, so sum falls. M25 holds it up. Its gate is made by M24, a quarter-size replica carrying 2 uA above a resistor of 4.6 Rb, so the replica source sits at 0.46 V at every corner (0.452 V to 0.463 V) because the resistor ratio, not the sheet resistance, sets it. The resistor uses 0.69 um wide segments, since 0.35 um segments drifted by 3 % against Rb across corners. M25 then carries about 8 uA with sum at 0.46 V and leaks 21.4 nA at ff, 70 C (6.3 nA at tt), which shifts out by 0.9 mV there. The offset trim, taken at 27 C and 1.8 V, sees only the 9.3 nA that the same ff part leaks there, so 12.1 nA times Rf (about 44 kOhm at ff) leaves about 0.53 mV after trim at ff, 70 C, inside the 3 mV of the offset row. The clamp units drop the cascode because nclamp (1.0 V to 1.1 V) leaves no room for it.

## Current

| Branch | uA at tt |
|---|---|
| Tail | 12 |
| Sink, code 0 to code 255 | 48 to 55 |
| Bias diode and clamp replica | 4 |
| Total, code 255 | 69 |

## Results

From buffer_op, buffer_ac and buffer_step: signoff sim runs of 2026-12-25, one bench at one corner a run, on the netlists of commit 20f68f9 with the bias stand-in that makes pcas as bias_gen does (0.947 V at tt against 0.944 V in bias_gen_op). The earlier stand-in set pcas 0.58 V lower (the design review, finding 16). gm6, Cgg, Cn1, VSD4, Rz, the pole-zero pair and the zero frequency in the text above were read from the operating points and AC responses of these benches' decks in an earlier session and were not read again.

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 | Bench |
|---|---|---|---|---|
| out at code 0 (V) | 0.2000 | 0.2001 | 0.1998 | buffer_op |
| out at code 255 (V) | 1.1997 | 1.1999 | 1.1992 | buffer_op |
| sum - vsum, code 0 / 255 (mV) | 0.28 / 0.05 | 0.20 / 0.01 | 0.75 / 0.12 | buffer_op |
| I6 at code 0 / 255 (uA) | 56 / 183 | 53 / 178 | 61 / 191 | buffer_op |
| VSG6 at code 255 (V) | 0.68 | 0.81 | 0.54 | buffer_op |
| n1 with M2C at the edge of saturation (V) | 0.57 | 0.54 | 0.59 | buffer_op |
| VSG6 reachable with gain, code 255 (V) | 1.23 | 1.06 | 1.39 | buffer_op |
| n1 lowest, loop open (V) | 0.19 | 0.15 | 0.23 | buffer_op |
| idd without the load (uA) | 68.7 | 62.8 | 77.1 | buffer_op |
| clamp leakage (nA) | 6.3 | 1.7 | 21.4 (9.3 at 27 C, 1.8 V) | buffer_op |
| smallest VDS - VDSAT (mV) | 121 | 95 | 114 | buffer_op |
| phase margin, code 0 / 255 (deg) | 78.0 / 90.2 | 86.3 / 98.1 | 69.6 / 81.6 | buffer_ac |
| crossover, code 0 / 255 (MHz) | 2.40 / 2.77 | 2.25 / 2.56 | 2.59 / 3.01 | buffer_ac |
| DC loop gain (dB) | 69.8 | 73.1 | 57.0 | buffer_ac |
| settling, rise / fall (us) | 0.93 / 0.96 | 1.12 / 1.17 | 0.75 / 0.76 | buffer_step |
| sum, lowest / highest (V) | 0.465 / 1.115 | 0.461 / 1.101 | 0.467 / 1.135 | buffer_step |

The loop gain in buffer_ac is taken from the closed-loop response, T = H / (1 - H) with H = v(sum) / v(vsum). At tt a check against Tian's method, with a zero-volt probe between sum and the gate of M1 on a copy of the cell, in an earlier session (not committed, not run again), gave 81.5 and 94.0 degrees at codes 0 and 255 (crossover 2.42 MHz and 2.82 MHz), so the closed-loop figure reads about 5 degrees low. The bench loads sum with ideal current sources that follow vref / Rb. Mismatch, noise and the extracted layout were not simulated.
