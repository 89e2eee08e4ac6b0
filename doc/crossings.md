# Crossings

The three sign-off corners leave out crossings that the specification's ranges allow: 1.55 V at ss, -10 C, the low supply at ff, 70 C, ss hot and ff cold, passives against transistors, and the skewed processes. `make crossings` (scripts/crossings.sh, benches/design.toml) runs every block bench and the macro's start-up once at ten crossings, on the schematics, and the whole macro's tester, settling and loop benches at the two crossings that the block results show to be worst. The run recorded here is `JOBS=5 make crossings` of 2026-12-26 on the tree of commit 9a7d81c (each bit of the array one instance, the reference taps in every bench, the buffer's redrawn rows and trim_offset's weighted switch pairs), run beside `make datasheet`. Against the run on the tree of commit aa1b604, no figure of the table moved by more than 3 % except trim_offset's leakage at code 15 (isum_o15_na, up to 2.9 times), the tester's CPU time (a tenth), the DNL of the nominal tester runs (0.0041 to 0.0045 LSB) and sum's error at code 255 (a few uV), and an earlier run on commit 1284594, with the four-unit copy, is described where its figures differ.

| Crossing | Process | Supply (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss_m10C_1v55 | ss | 1.55 | -10 | high |
| ff_70C_1v60 | ff | 1.6 | 70 | low |
| ss_70C_1v60 | ss | 1.6 | 70 | high |
| ff_m10C_1v98 | ff | 1.98 | -10 | low |
| ss_m10C_1v60_rclow | ss | 1.6 | -10 | low |
| ff_70C_1v98_rchigh | ff | 1.98 | 70 | high |
| sf_m10C_1v60, sf_70C_1v60 | sf | 1.6 | -10, 70 | typical |
| fs_m10C_1v60, fs_70C_1v60 | fs | 1.6 | -10, 70 | typical |

## Findings

Every block works at every crossing, and no row is missed. The smallest margins are:

| Figure | Worst crossing | Value |
|---|---|---|
| bias_gen smallest VDS - VDSAT | ss_m10C_1v60_rclow | 65 mV |
| buffer smallest VDS - VDSAT | fs_70C_1v60 | 73 mV |
| array smallest VDS - VDSAT (array_bias_op) | ff_m10C_1v98 | 97 mV |
| buffer DC loop gain (buffer_ac) | fs_70C_1v60 | 50.9 dB |
| buffer phase margin, code 0 | ff_70C_1v60 | 69.5 deg |
| bias loop phase margin | ss_m10C_1v60_rclow | 68.3 deg |
| half-scale error at offset code 8 | sf_70C_1v60 | -0.46 half units (0.9 mV before trim) |
| switch tail low point (bit_driver_tran) | ss_m10C_1v55 | 0.576 V |
| start-up after the supply ramp (limit 20 us) | ss_70C_1v60 | 10.5 us (19.4 us with the four-unit copy) |
| drop across a conducting trim_offset switch to sum | ss_m10C_1v55 | 4.05 mV (44.0 mV with the switches of commit aa1b604) |
| trim_offset leakage out of sum at code 15 | sf_70C_1v60 | 39 pA (18 pA with the switches of commit aa1b604) |

The first run of the crossings found the buffer's bias cascodes M12 and M13 1.2 mV out of saturation at fs, -10 C, 1.6 V. The cause was the buffer benches' bias stand-in, which set pcas 0.58 V below what bias_gen makes; with the stand-in mended, the margin there is 98 mV (the design review, finding 16).

ss_m10C_1v55 has the least headroom in bias_gen and in the switch tails, and ff_70C_1v60 the least loop gain and phase margin with the most clamp leakage, so the whole macro ran there. Both pass every row: monotonic with a smallest step of 0.994 and 0.995 LSB, abs(DNL) at most 0.0051 and 0.0045 LSB, offset after trim 0.15 mV and 0.38 mV, gain error after trim -0.11 % and -0.08 %, both trims in reach with every step right, the offset moving by 0.013 mV and 0.044 mV on the sag to 1.55 V, settling 1.08 us / 1.16 us and 0.75 us / 0.77 us (rise / fall), and loop phase margin 91.5 and 74.6 degrees at code 0. A tester run there took 23.5 s and 22.7 s of CPU, against about 260 s on the tree of aa1b604. The start-up, which the array's gate line sets, is slowest slow and hot at 10.5 us; with the four-unit copy, which charged the same line with half the current, it was 19.4 us there, 0.6 us inside its limit.

At ss_70C_1v60 trim_gain_dc read steps from 0.380 % to 0.400 %, where the other crossings read a spread under 0.001 %. The same deck with reltol = 1e-6 (a direct ngspice run, 2026-12-26) reads every step between 0.3899 % and 0.3901 %. A step is 31 nA of the 8 uA at aref, and ngspice's default Newton tolerance (1e-3 of 8 uA) is a quarter of that, so the spread is the simulator's tolerance, not the circuit.

## With the core extracted

The two worst crossings were run again with seven of the eight leaves extracted (bias_gen, halfscale_source, array_bias, bit_driver, buffer and both trim DACs, the array's units from their schematic), through the macro's configuration: `signoff sim signoff/barrel_trim.toml BENCH --corner ss_m10C_1v60 --at vdd=1.55` and `--corner ff_70C_1v98 --at vdd=1.6`, without mismatch, on the tree of commit 01384e8. Every row holds at both.

| Figure | ss_m10C_1v55 | ff_70C_1v60 |
|---|---|---|
| tester.monotonic | 1 | 1 |
| tester.step_min_lsb | 0.99575 | 0.99741 |
| tester.dnl_abs_max_lsb | 0.0030 | 0.0016 |
| tester.inl_abs_max_lsb | 0.0051 | 0.0349 |
| tester.offset_mv | 0.147 | 0.375 |
| tester.gain_error_pct | -0.128 | -0.098 |
| tester.offset_shift_mv | -0.028 | 0.047 |
| tester.trim codes (offset, gain) | 8, 8 | 8, 8 |
| tester.cpu_s | 25.0 | 24.4 |
| settling.rise_us | 1.157 | 0.775 |
| settling.fall_us | 1.269 | 0.800 |
| settling.sum_min_v | 0.458 | 0.462 |
| loop.pm_code0_deg | 87.9 | 71.7 |
| loop.pm_code255_deg | 98.0 | 80.4 |
| loop.loop_gain_code0_db | 67.5 | 57.4 |
| bias_loop.pm_deg | 65.0 | 68.1 |
| startup.settle_us | 10.5 | 7.7 |
| startup.live_ok | 1 | 1 |

Against the run on the tree of commit 9a7d81c in the table below, where only the buffer and the trim DACs were extracted, the bias loop lost 4.3 degrees at ss_m10C_1v55 (69.3 to 65.0), which the extracted wiring of bias_gen's fold nodes explains (the design review, finding 30). The buffer's loop lost 3.6 and 2.9 degrees at code 0, settling slowed by at most 0.11 us, and the tester's offset and gain error after trim moved by at most 0.005 mV and 0.02 %, its DNL by under 0.003 LSB.

With the array built from the drawn unit cell and every leaf extracted (signoff/tiled_array.toml, `signoff sim` with the same corners and supplies, without mismatch, on the tree of commit 3ef5b04, whose settling bench still held each code 5 us), the settling and loop rows hold at both crossings as well:

| Figure | ss_m10C_1v55 | ff_70C_1v60 |
|---|---|---|
| settling.rise_us | 1.341 | 0.858 |
| settling.fall_us | 1.293 | 0.963 |
| settling.sum_min_v | 0.461 | 0.465 |
| loop.pm_code0_deg | 82.3 | 66.4 |
| loop.pm_code255_deg | 91.1 | 73.7 |

The tester, bias loop and start-up were not run again at the crossings for that commit.

## Table

The table below is build/crossings/table.md as scripts/crossings.py wrote it for that run.

| Figure | ss_m10C_1v55 | ff_70C_1v60 | ss_70C_1v60 | ff_m10C_1v98 | ss_m10C_1v60_rclow | ff_70C_1v98_rchigh | sf_m10C_1v60 | sf_70C_1v60 | fs_m10C_1v60 | fs_70C_1v60 |
|---|---|---|---|---|---|---|---|---|---|---|
| bias_gen_op.iref_ua | 8.9755 | 11.42 | 8.6274 | 11.88 | 11.972 | 8.5612 | 10.175 | 9.7801 | 10.175 | 9.7801 |
| bias_gen_op.vfb_mv_error | 0.0037379 | 0.0057003 | 0.0044931 | 0.0021515 | 0.003784 | 0.004654 | 0.0033623 | 0.0053078 | 0.0029441 | 0.0051957 |
| bias_gen_op.pbias | 0.31466 | 0.47434 | 0.47957 | 0.7429 | 0.33853 | 0.88421 | 0.32573 | 0.43886 | 0.4049 | 0.51865 |
| bias_gen_op.pcas | 0.59873 | 0.83834 | 0.74269 | 1.1274 | 0.5958 | 1.2786 | 0.5846 | 0.67741 | 0.81861 | 0.91084 |
| bias_gen_op.headroom_mv | 67.946 | 125.48 | 120.95 | 114.73 | 65.377 | 114.74 | 79.149 | 113.8 | 115.66 | 129.73 |
| bias_gen_op.ota_gain_db | 62.824 | 65.86 | 66.911 | 68.704 | 63.336 | 67.993 | 63.473 | 65.997 | 66.056 | 66.496 |
| bias_gen_op.ota_gain_loop_db | 77.866 | 91.984 | 93.377 | 101.24 | 77.683 | 98.214 | 78.873 | 89.179 | 92.826 | 94.972 |
| bias_gen_op.startup_us | 11.475 | 11.375 | 11.425 | 10.035 | 11.175 | 10.175 | 11.075 | 11.575 | 11.175 | 11.425 |
| bias_gen_op.idd_ua | 13.72 | 17.43 | 13.201 | 18.517 | 18.186 | 13.475 | 15.527 | 14.947 | 15.544 | 14.976 |
| bias_gen_op.startup_off_na | 2.7735e-06 | 0.0014789 | 0.00063621 | 1.0699e-05 | 2.7942e-06 | 0.0017777 | 1.9534e-05 | 0.0027515 | 1.1504e-06 | 0.00031129 |
| bias_loop.ugf_hz | 6.0045e+05 | 5.4401e+05 | 4.4342e+05 | 7.7801e+05 | 7.5681e+05 | 4.4964e+05 | 6.8153e+05 | 5.021e+05 | 6.3911e+05 | 4.7266e+05 |
| bias_loop.ugf_phase | -110.68 | -108.44 | -107.39 | -111.5 | -111.69 | -107.24 | -111.49 | -108.17 | -110.88 | -107.76 |
| bias_loop.pm_deg | 69.325 | 71.555 | 72.606 | 68.504 | 68.309 | 72.757 | 68.509 | 71.826 | 69.119 | 72.238 |
| halfscale_op.iref_ua | 8.9755 | 11.42 | 8.6274 | 11.88 | 11.972 | 8.5612 | 10.175 | 9.7801 | 10.175 | 9.7801 |
| halfscale_op.ihalf_ua | 8.7324 | 11.097 | 8.3822 | 11.558 | 11.631 | 8.3283 | 9.8893 | 9.4951 | 9.9099 | 9.5116 |
| halfscale_op.isum_o8_ua | 8.9749 | 11.409 | 8.6182 | 11.886 | 11.956 | 8.5662 | 10.165 | 9.7626 | 10.186 | 9.7796 |
| halfscale_op.error_o8_hu | -0.017252 | -0.2295 | -0.27098 | 0.1261 | -0.34461 | 0.14903 | -0.23954 | -0.45612 | 0.29192 | -0.013438 |
| halfscale_op.headroom_mv | 94.571 | 145.95 | 118.38 | 129.23 | 103.58 | 141.07 | 88.559 | 111.17 | 132.86 | 155.75 |
| trim_offset_dc.half_unit_na | 35.198 | 44.783 | 33.833 | 46.587 | 46.948 | 33.573 | 39.9 | 38.353 | 39.9 | 38.353 |
| trim_offset_dc.isum_o0_na | 519.58 | 670.47 | 505.79 | 701.76 | 694.68 | 509.84 | 590.59 | 573.34 | 591.95 | 574.34 |
| trim_offset_dc.isum_o8_na | 242.47 | 312.87 | 236.02 | 327.49 | 324.18 | 237.92 | 275.6 | 267.54 | 276.24 | 268.02 |
| trim_offset_dc.isum_o15_na | -0.0028594 | -0.02457 | -0.016328 | -0.0029113 | -0.0028592 | -0.024654 | -0.0030223 | -0.038832 | -0.002828 | -0.010773 |
| trim_offset_dc.step_min_hu | 0.98408 | 0.99806 | 0.99664 | 1.0041 | 0.98643 | 1.0124 | 0.98673 | 0.99661 | 0.98891 | 0.99823 |
| trim_offset_dc.step_max_hu | 0.98424 | 0.99815 | 0.99675 | 1.0043 | 0.98656 | 1.0125 | 0.98697 | 0.9968 | 0.9891 | 0.99839 |
| trim_offset_dc.switch_vds_max_mv | 4.0549 | 1.4634 | 1.9481 | 0.40711 | 2.9422 | 0.38723 | 1.2706 | 1.3052 | 2.9534 | 2.3688 |
| trim_gain_dc.iaref_g0_ua | 7.744 | 7.7483 | 7.7474 | 7.7501 | 7.7447 | 7.7508 | 7.744 | 7.7473 | 7.747 | 7.7484 |
| trim_gain_dc.iaref_g8_ua | 7.9906 | 7.9986 | 7.997 | 8.003 | 7.9919 | 8.0049 | 7.9915 | 7.9971 | 7.9948 | 7.9984 |
| trim_gain_dc.iaref_g15_ua | 8.2063 | 8.2176 | 8.2153 | 8.2242 | 8.2083 | 8.2272 | 8.2081 | 8.2157 | 8.2117 | 8.2171 |
| trim_gain_dc.step_min_pct | 0.38551 | 0.39101 | 0.38005 | 0.3948 | 0.38648 | 0.39661 | 0.38655 | 0.39018 | 0.38681 | 0.3906 |
| trim_gain_dc.step_max_pct | 0.38581 | 0.39117 | 0.40004 | 0.39501 | 0.38679 | 0.3968 | 0.38722 | 0.39051 | 0.38827 | 0.39074 |
| dac_unit_dc.iu_na | 78.372 | 78.421 | 78.41 | 78.438 | 78.38 | 78.447 | 78.377 | 78.411 | 78.402 | 78.419 |
| dac_unit_dc.iu_drop_pct | 0.017835 | 0.02017 | 0.018964 | 0.021328 | 0.018915 | 0.020193 | 0.019566 | 0.019 | 0.019963 | 0.019777 |
| dac_unit_dc.rout_mohm | 39719 | 21804 | 25000 | 18275 | 25648 | 21644 | 19979 | 23340 | 30820 | 24833 |
| array_bias_op.iaref_ua | 7.9906 | 7.9986 | 7.997 | 8.003 | 7.9919 | 8.0049 | 7.9915 | 7.9971 | 7.9948 | 7.9984 |
| array_bias_op.ng | 0.75262 | 0.67874 | 0.72716 | 0.70628 | 0.75263 | 0.67882 | 0.69651 | 0.66979 | 0.76199 | 0.7357 |
| array_bias_op.ncas | 0.94259 | 0.86181 | 0.94401 | 0.86537 | 0.94261 | 0.86188 | 0.8614 | 0.85967 | 0.94454 | 0.94399 |
| array_bias_op.iu_na | 78.337 | 78.421 | 78.403 | 78.462 | 78.351 | 78.483 | 78.35 | 78.407 | 78.379 | 78.416 |
| array_bias_op.headroom_mv | 107.23 | 108.17 | 121.23 | 96.833 | 107.39 | 108.14 | 105.09 | 117.27 | 97.461 | 110.29 |
| bit_driver_tran.t_rise | 3.0574e-09 | 2.3064e-09 | 2.6662e-09 | 1.9825e-09 | 2.8741e-09 | 2.0387e-09 | 3.0112e-09 | 2.7377e-09 | 2.2429e-09 | 2.1801e-09 |
| bit_driver_tran.t_fall | 1.3519e-08 | 1.2833e-08 | 1.7185e-08 | 7.6208e-09 | 1.2857e-08 | 1.015e-08 | 1.0372e-08 | 1.3762e-08 | 1.2078e-08 | 1.5818e-08 |
| bit_driver_tran.t_cross1 | 1.0923e-07 | 1.0766e-07 | 1.0871e-07 | 1.0659e-07 | 1.0893e-07 | 1.0687e-07 | 1.0757e-07 | 1.0752e-07 | 1.0862e-07 | 1.0865e-07 |
| bit_driver_tran.t_cross2 | 6.0961e-07 | 6.0755e-07 | 6.0846e-07 | 6.0716e-07 | 6.0912e-07 | 6.072e-07 | 6.0914e-07 | 6.0854e-07 | 6.0759e-07 | 6.0712e-07 |
| bit_driver_tran.v_cross1 | 1.244 | 1.3287 | 1.3572 | 1.5306 | 1.2899 | 1.5866 | 1.221 | 1.3003 | 1.3316 | 1.3853 |
| bit_driver_tran.v_cross2 | 1.2327 | 1.367 | 1.3622 | 1.6603 | 1.2946 | 1.7048 | 1.264 | 1.3518 | 1.3457 | 1.3958 |
| bit_driver_tran.tail_min | 0.5758 | 0.69102 | 0.66738 | 0.69825 | 0.62024 | 0.69871 | 0.67192 | 0.69855 | 0.64122 | 0.67601 |
| bit_driver_tran.t_rise_ns | 3.0574 | 2.3064 | 2.6662 | 1.9825 | 2.8741 | 2.0387 | 3.0112 | 2.7377 | 2.2429 | 2.1801 |
| bit_driver_tran.t_fall_ns | 13.519 | 12.832 | 17.185 | 7.6208 | 12.857 | 10.15 | 10.372 | 13.762 | 12.078 | 15.818 |
| bit_driver_tran.cross_v | 1.2327 | 1.3287 | 1.3572 | 1.5306 | 1.2899 | 1.5866 | 1.221 | 1.3003 | 1.3316 | 1.3853 |
| bit_driver_tran.tail_min_v | 0.5758 | 0.69102 | 0.66738 | 0.69825 | 0.62023 | 0.69871 | 0.67192 | 0.69855 | 0.64122 | 0.67601 |
| buffer_op.out_code0_v | 0.20011 | 0.19992 | 0.19974 | 0.20009 | 0.20011 | 0.1998 | 0.20008 | 0.19961 | 0.2002 | 0.20055 |
| buffer_op.out_code255_v | 1.1999 | 1.1993 | 1.1995 | 1.1999 | 1.1999 | 1.1992 | 1.1999 | 1.1994 | 1.1999 | 1.1994 |
| buffer_op.vsum_error_mv | 0.20115 | 0.71559 | 0.28601 | 0.28309 | 0.21369 | 0.65761 | 0.20573 | 0.27523 | 0.31579 | 1.177 |
| buffer_op.vsum_error_code255_mv | 0.0094024 | 0.10257 | 0.01921 | 0.068589 | 0.04019 | 0.06495 | 0.020334 | 0.031026 | 0.048729 | 0.10019 |
| buffer_op.i6_code0_ua | 53.362 | 60.915 | 52.43 | 61.799 | 64.497 | 50.666 | 54.969 | 54.367 | 58.65 | 57.508 |
| buffer_op.i6_code255_ua | 178.13 | 191.06 | 175.51 | 194.06 | 197.07 | 173.5 | 182.59 | 180.2 | 186.75 | 183.61 |
| buffer_op.vsg6_code255_v | 0.81569 | 0.54888 | 0.69498 | 0.65707 | 0.82549 | 0.52567 | 0.86607 | 0.74668 | 0.61005 | 0.49342 |
| buffer_op.first_stage_low_v | 0.73431 | 1.0511 | 0.90502 | 1.3229 | 0.77451 | 1.4543 | 0.73393 | 0.85332 | 0.98995 | 1.1066 |
| buffer_op.first_stage_floor_v | 0.14919 | 0.23297 | 0.20444 | 0.17866 | 0.14158 | 0.24255 | 0.19015 | 0.24546 | 0.13831 | 0.19298 |
| buffer_op.vsg6_max_v | 1.4008 | 1.367 | 1.3956 | 1.8013 | 1.4584 | 1.7374 | 1.4099 | 1.3545 | 1.4617 | 1.407 |
| buffer_op.first_stage_linear_floor_v | 0.54347 | 0.58806 | 0.56995 | 0.56847 | 0.54709 | 0.59157 | 0.55654 | 0.58191 | 0.54999 | 0.57566 |
| buffer_op.vsg6_linear_max_v | 1.0065 | 1.0119 | 1.03 | 1.4115 | 1.0529 | 1.3884 | 1.0435 | 1.0181 | 1.05 | 1.0243 |
| buffer_op.idd_ua | 62.817 | 77.094 | 60.322 | 79.913 | 83.261 | 58.083 | 67.472 | 65.276 | 72.164 | 69.149 |
| buffer_op.clamp_leak_na | 1.6122 | 18.062 | 9.3472 | 4.5737 | 2.5482 | 14.708 | 2.5239 | 13.042 | 2.333 | 12.244 |
| buffer_op.headroom_mv | 94.198 | 114.52 | 118.09 | 126.84 | 96.116 | 121.55 | 88.366 | 111.34 | 97.556 | 72.714 |
| buffer_ac.ugf0 | 2.2478e+06 | 2.596e+06 | 1.8044e+06 | 3.1939e+06 | 3.3452e+06 | 1.7107e+06 | 2.6186e+06 | 2.1312e+06 | 2.6468e+06 | 2.0983e+06 |
| buffer_ac.ugf255 | 2.5235e+06 | 2.8952e+06 | 2.0273e+06 | 3.6832e+06 | 3.7486e+06 | 2.009e+06 | 2.9666e+06 | 2.3854e+06 | 2.9841e+06 | 2.3719e+06 |
| buffer_ac.phase_ugf0 | -93.71 | -110.48 | -97.778 | -107.68 | -105.1 | -99.374 | -98.842 | -102.47 | -101.87 | -104.82 |
| buffer_ac.phase_ugf255 | -82.243 | -98.923 | -87.013 | -94.628 | -92.778 | -87.936 | -86.601 | -91.21 | -89.83 | -94.014 |
| buffer_ac.pm_code0_deg | 86.29 | 69.522 | 82.222 | 72.316 | 74.899 | 80.626 | 81.158 | 77.534 | 78.126 | 75.177 |
| buffer_ac.pm_code255_deg | 97.757 | 81.077 | 92.987 | 85.372 | 87.222 | 92.064 | 93.399 | 88.79 | 90.17 | 85.986 |
| buffer_ac.ugf_code0_hz | 2.2478e+06 | 2.596e+06 | 1.8044e+06 | 3.1939e+06 | 3.3452e+06 | 1.7107e+06 | 2.6186e+06 | 2.1312e+06 | 2.6468e+06 | 2.0983e+06 |
| buffer_ac.ugf_code255_hz | 2.5235e+06 | 2.8952e+06 | 2.0273e+06 | 3.6832e+06 | 3.7486e+06 | 2.009e+06 | 2.9666e+06 | 2.3854e+06 | 2.9841e+06 | 2.372e+06 |
| buffer_ac.dc_gain_db | 73.103 | 57.659 | 68.525 | 70.846 | 75.128 | 56.932 | 73.601 | 70.557 | 68.634 | 50.88 |
| startup.over | none | none | none | none | none | none | none | none | none | none |
| startup.live | 1.1991 | 1.1996 | 1.1997 | 1.1997 | 1.1998 | 1.1994 | 1.1997 | 1.2 | 1.1988 | 1.1993 |
| startup.under | 2.0119e-05 | 1.7494e-05 | 2.0478e-05 | 1.5274e-05 | 1.7734e-05 | 1.7888e-05 | 1.8641e-05 | 1.9108e-05 | 1.8134e-05 | 1.8842e-05 |
| startup.live_output_v | 1.1991 | 1.1996 | 1.1997 | 1.1997 | 1.1998 | 1.1994 | 1.1997 | 1.2 | 1.1988 | 1.1993 |
| startup.live_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| startup.settle_from_start_us | 20.119 | 17.494 | 20.478 | 15.274 | 17.734 | 17.888 | 18.641 | 19.108 | 18.134 | 18.842 |
| startup.settle_us | 10.119 | 7.494 | 10.478 | 5.2742 | 7.7342 | 7.8879 | 8.6412 | 9.1077 | 8.1336 | 8.8421 |
| tester.monotonic | 1 | 1 |  |  |  |  |  |  |  |  |
| tester.step_min_lsb | 0.99386 | 0.99473 |  |  |  |  |  |  |  |  |
| tester.dnl_abs_max_lsb | 0.005109 | 0.0044783 |  |  |  |  |  |  |  |  |
| tester.inl_abs_max_lsb | 0.0077775 | 0.039138 |  |  |  |  |  |  |  |  |
| tester.offset_mv | 0.1519 | 0.3788 |  |  |  |  |  |  |  |  |
| tester.gain_error_pct | -0.10919 | -0.07958 |  |  |  |  |  |  |  |  |
| tester.offset_before_mv | 0.1225 | 0.1055 |  |  |  |  |  |  |  |  |
| tester.gain_error_before_pct | -0.04095 | -0.03665 |  |  |  |  |  |  |  |  |
| tester.trim_offset_code | 8 | 8 |  |  |  |  |  |  |  |  |
| tester.trim_gain_code | 8 | 8 |  |  |  |  |  |  |  |  |
| tester.trim_in_reach | 1 | 1 |  |  |  |  |  |  |  |  |
| tester.trim_steps_ok | 1 | 1 |  |  |  |  |  |  |  |  |
| tester.offset_step_min | 0.99838 | 0.99904 |  |  |  |  |  |  |  |  |
| tester.offset_step_max | 0.99991 | 1.0014 |  |  |  |  |  |  |  |  |
| tester.gain_step_min | 0.97925 | 0.98075 |  |  |  |  |  |  |  |  |
| tester.gain_step_max | 0.98 | 0.981 |  |  |  |  |  |  |  |  |
| tester.mismatch_pass | 1 | 1 |  |  |  |  |  |  |  |  |
| tester.mismatch_pass_tight | 1 | 1 |  |  |  |  |  |  |  |  |
| tester.trimmed_pass | 1 | 1 |  |  |  |  |  |  |  |  |
| tester.vout_code0_v | 0.20015 | 0.20038 |  |  |  |  |  |  |  |  |
| tester.vout_code255_v | 1.1991 | 1.1996 |  |  |  |  |  |  |  |  |
| tester.offset_shift_mv | 0.013 | 0.0441 |  |  |  |  |  |  |  |  |
| tester.cpu_s | 23.48 | 22.65 |  |  |  |  |  |  |  |  |
| settling.high_final | 1.1991 | 1.1996 |  |  |  |  |  |  |  |  |
| settling.rise_over | 2.0838e-06 | 1.7556e-06 |  |  |  |  |  |  |  |  |
| settling.rise_under | 1.7946e-06 | 1.5285e-06 |  |  |  |  |  |  |  |  |
| settling.low_final | 0.20015 | 0.20038 |  |  |  |  |  |  |  |  |
| settling.fall_under | 7.1721e-06 | 6.7812e-06 |  |  |  |  |  |  |  |  |
| settling.fall_over | 6.6812e-06 | 6.4645e-06 |  |  |  |  |  |  |  |  |
| settling.sum_min | 0.46039 | 0.4622 |  |  |  |  |  |  |  |  |
| settling.ng_start | 0.74329 | 0.69229 |  |  |  |  |  |  |  |  |
| settling.ng_max | 0.74333 | 0.6924 |  |  |  |  |  |  |  |  |
| settling.ng_min | 0.74315 | 0.69203 |  |  |  |  |  |  |  |  |
| settling.rise_us | 1.0788 | 0.75062 |  |  |  |  |  |  |  |  |
| settling.fall_us | 1.1571 | 0.76621 |  |  |  |  |  |  |  |  |
| settling.sum_min_v | 0.46039 | 0.4622 |  |  |  |  |  |  |  |  |
| settling.ng_excursion_mv | 0.1427 | 0.2547 |  |  |  |  |  |  |  |  |
| settling.out_high_v | 1.1991 | 1.1996 |  |  |  |  |  |  |  |  |
| settling.out_low_v | 0.20015 | 0.20038 |  |  |  |  |  |  |  |  |
| loop.ugf_code0 | 2.6564e+06 | 3.0247e+06 |  |  |  |  |  |  |  |  |
| loop.phase_code0 | -88.5 | -105.37 |  |  |  |  |  |  |  |  |
| loop.gain_code0 | 67.999 | 57.503 |  |  |  |  |  |  |  |  |
| loop.pm_code0_deg | 91.5 | 74.628 |  |  |  |  |  |  |  |  |
| loop.ugf_code0_hz | 2.6564e+06 | 3.0247e+06 |  |  |  |  |  |  |  |  |
| loop.loop_gain_code0_db | 67.999 | 57.503 |  |  |  |  |  |  |  |  |
| loop.ugf_code255 | 2.8275e+06 | 3.0559e+06 |  |  |  |  |  |  |  |  |
| loop.phase_code255 | -78.221 | -96.694 |  |  |  |  |  |  |  |  |
| loop.gain_code255 | 69.539 | 68.971 |  |  |  |  |  |  |  |  |
| loop.pm_code255_deg | 101.78 | 83.306 |  |  |  |  |  |  |  |  |
| loop.ugf_code255_hz | 2.8275e+06 | 3.0559e+06 |  |  |  |  |  |  |  |  |
| loop.loop_gain_code255_db | 69.539 | 68.971 |  |  |  |  |  |  |  |  |
