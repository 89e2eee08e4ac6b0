# Buffer notes

## Design failures

The figures below come from runs of the earlier versions that they describe, made in earlier sessions; those versions are no longer in the tree and were not run again.

The first clamp branch used two full cascoded units into the replica. Its gate node sits at 1.06 V at tt, which left the lvt cascodes 45 mV of VDS, so they ran in triode. The two clamp units now have no cascode, and the mirror error this adds does not matter for a clamp.

Without cascodes the input pair limited the DC loop gain to 55 dB at tt, because the lvt devices have gm/gds of about 70 at L = 1 um. Sum moved by 1.9 mV between codes 0 and 255. M1C and M2C were added, biased from nclamp, and M3 and M4 were lengthened to 4 um.

A slew-boost version took the clamp current from n1 instead of vdd, so that the clamp also pulled the output device on. The subthreshold gm of the clamp then acted from out back to n1 through Rf, multiplied by the second-stage gain, and the DC loop gain at ff, 70 C fell to 44 dB. The clamp drain went back to vdd.

An lvt diode as the clamp level spread from 0.40 V (ff, 70 C) to 0.49 V (ss, -10 C), so sum fell to 0.378 V at ff. A resistor of 0.35 um width drifted 3 % against Rb across corners and, with three replicas, leaked 30 nA at ff, 70 C. The level is now made by 0.69 um segments (0.452 V to 0.463 V), with four replicas (18 nA at ff, 70 C).

With a 10 uA tail, sum fell to 0.451 V at ss, -10 C, 1.6 V. The tail was raised to 12 uA, which lifts the slew rate by 20 % and brings the lowest sum to 0.457 V, at the cost of 2 uA over the 66 uA budget at tt.
