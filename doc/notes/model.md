# Behavioural model

model/barrel_trim.va is a Verilog-A model of the whole macro for OpenVAF, with the macro's pins in the order of spice/barrel_trim.spice. `make model` compiles it into build/model/barrel_trim.osdi, and the sign-off configuration loads that file through its [spice] osdi key. The model is the transfer function of the architecture with measured weights in place of the ideal ones:

    array  = sum over k of w_k c_k
    scale  = 1 + d0 g0 + d1 g1 + d2 g2 + d3 (g3 - 1)
    source = h - (e0 o0 + e1 o1 + e2 o2 + e3 (o3 - 1))
    net    = scale * array - source
    target = v(vsum) + (vos + rf_rb * v(vref) * net) / (1 + 1/a0)

c_k, o_j and g_j are the code and trim pins, each read as 1 above v(vdd)/2 through a tanh 10 mV wide. The currents are in units of I_ref = vref/Rb, so the output depends on rf_rb and not on either resistor. The settled output follows target through a second-order closed loop of natural frequency fn and damping zeta on two internal nodes (ddt only), and drives out through rout.

| Parameter | Meaning | Ideal |
|---|---|---|
| w0 to w7 | bit currents out of sum at gain code 8, over I_ref | 2^(k+1)/255 |
| d0 to d3 | gain trim bits, relative to the array current | 0.004 x 2^j |
| h | current into sum at offset code 8, over I_ref | 1 |
| e0 to e3 | offset trim bits, over I_ref | 2^j/255 |
| rf_rb | Rf over Rb | 1 |
| vos | input offset of the loop, fitted on out | 0 |
| a0 | DC loop gain (V/V) | 1e12 |
| rout | closed-loop output resistance (Ohm) | 1 mOhm |
| fn, zeta | closed-loop poles | 5 MHz, 0.7 |

With the ideal parameters the model gives 0.2000000 V at code 0 and 1.2000000 V at code 255, and no code is more than 0.12 uV from the ideal line.

## Model bench

The bench model (model/run_model.tcl, a command bench that signoff runs once a corner on the netlists that it hands over, with the buffer and both trim DACs extracted) measures every parameter by block simulations at the corner's supply and temperature, then compares the model with the whole macro.

- Buffer block: bias_gen and the buffer in closed loop, loaded with 10 kOhm and 10 pF. Rb is v(fb) over the current of bias_gen's ten mirror units. Test currents of +vref/Rb and -vref/Rb into sum put out at the code-0 and code-255 levels, and the change of out minus sum gives Rf. The same two points give a0 and vos, a 20 uA extra load gives rout, and an AC run at both points gives the unity-gain frequency fu and phase margin PM. A two-pole loop then has fn = fu sqrt(tan PM) and zeta = sqrt(tan PM)/2, with PM taken as 89.9 degrees where it reaches 90.
- Array block: the array, its bias, the half-scale source and both trim DACs as in the top, with sum held at vsum by a source, read at 18 operating points that isolate each bit of the code and of both trims.
- The macro: the tester's own trim schedule and choice at 27 C and 1.8 V (tester/macro.tcl, shared with the tester), then codes 0, 17, ..., 255 at the corner, each held 6 us.
- The model: the same 16 codes at the same supply and temperature with the measured parameters and the tester's trim codes.

It prints every parameter, rf_rb, max_error_mv (the largest difference of settled output over the 16 codes) and cpu_s.

## Results

Runs of 2026-12-25 with `signoff sim` on a copy of the committed tree of that day (leaf netlists as in commit 7af2daa) with the model files added, one corner a run:

| Figure | tt_27C_1v80 | ss_m10C_1v60 | ff_70C_1v98 |
|---|---|---|---|
| w0 | 0.0078433 | 0.0078368 | 0.0078474 |
| w7 | 1.00394 | 1.00311 | 1.00447 |
| d0 / d3 | 0.0039502 / 0.031593 | 0.0038806 / 0.031037 | 0.0039986 / 0.031980 |
| h | 0.999837 | 1.00001 | 0.999471 |
| e0 / e3 | 0.0039259 / 0.031408 | 0.0038711 / 0.030970 | 0.0039642 / 0.031715 |
| Rb / Rf (kOhm) | 49.966 / 49.966 | 55.708 / 55.708 | 43.785 / 43.784 |
| rf_rb | 0.999996 | 0.999998 | 0.99998 |
| vos (mV) | -0.088 | 0.072 | -0.395 |
| a0 | 7630 | 10114 | 2213 |
| rout (Ohm) | 1.01 | 0.91 | 1.78 |
| fu (MHz) / PM (deg) | 2.45 / 83.2 | 2.24 / 90.9 | 2.68 / 75.0 |
| trim codes (offset, gain) | 8, 8 | 8, 8 | 8, 8 |
| max_error_mv (code) | 0.035 (85) | 0.027 (85) | 0.150 (85) |
| cpu_s | 102.0 | 103.9 | 109.7 |

These runs had the single unit sink of that commit. With the two-halves sink and the shunt of 1 fS a node that the decks now set, a run at ss_m10C_1v60 on the netlists of the commit after 6f725fe gave max_error_mv = 0.0267 and rf_rb = 0.999998. The limit is 2 mV. At ff both end points agree to about 1 uV and the transistors bow up to 0.15 mV from the straight line between them, which the model, linear in code, does not follow. The gain trim bits read about 1.2 % under nominal at tt, as the tester's smallest gain step (0.9865 of nominal) does. Holding each code 12 us at ff instead of 6 us moved the transistor readings by at most 18 uV. The CPU times were taken with other simulations on the machine; of each, about 70 s is the macro's transient.

The row rf_rb of the project's own holds the measured ratio within 1 % of 1 at every corner. Its planted fault, tests/faults/rf_15_segments.patch, leaves a metal1 strap across one of Rf's 16 segments in the buffer's layout, so the extracted Rf has 15 segments and rf_rb drops to about 0.94.

## Design failures

The array block first stepped the codes in a transient with the sum held by a source. The source's current rang by up to 40 uA after every edge under the trapezoidal rule, and Gear integration cured it at 60 s of CPU. Operating points give the same currents directly, and the bench uses them.

A model deck with a fatal parse error, opened through the tester's session over a pipe, left ngspice waiting without output, so the bench would have ended only at signoff's time-out, which fails the run. The tester opens its decks the same way.
