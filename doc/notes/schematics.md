# Leaf schematics

The eight leaf schematics in xschem/ were redrawn by hand-placed symbols and wires, in place of the drawings that a writer script had typed out on a grid. The new drawings are the sources. Each netlist of a new drawing was compared with the netlist of the drawing it replaced (commit bc87be9), device for device, before the old drawings were dropped.

## Deliberate change

Every Rb, Rf and Rz segment and the array_bias gate-line segment was res_high_po at W = 2 um, a width that the kit's layout generator cannot draw and that LVS cannot match. They are now sky130_fd_pr__res_high_po_2p85 at L = 26.16 um. The clamp divider of the buffer (R30 to R34) moves from res_high_po at W = 0.69 um to the named device sky130_fd_pr__res_high_po_0p69 at the same L = 96 um. With the kit's continuous models that signoff loads, one new 2.85 um segment is 3122.9 Ohm against 3122.6 Ohm for the old one at tt, and the two 0.69 um devices are the same model. L = 25.75 um, which the kit's other model set gives for the same resistance, is 1.5 % low under the continuous models.

## Comparison

For each cell, the old netlist had its resistor lines rewritten to the new devices (a sed of the model name and L only), and netgen compared the two:

    netgen -batch lvs "build/xschem/CELL.spice CELL" "OLD_WITH_NEW_RESISTORS.spice CELL" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl CELL.out

The instance count of every kit device was also compared between the two netlists, since netgen merges series resistor chains and parallel devices before it matches.

| Cell | netgen final result | Kit devices in each netlist |
|---|---|---|
| bias_gen | Circuits match uniquely | 2 MIM, 10 nfet_01v8, 17 pfet_01v8, 13 pfet_01v8_lvt, 16 res_high_po_2p85 |
| halfscale_source | Circuits match uniquely | 10 pfet_01v8, 10 pfet_01v8_lvt |
| trim_offset | Circuits match uniquely | 21 nfet_01v8, 41 pfet_01v8, 5 pfet_01v8_lvt |
| trim_gain | Circuits match uniquely | 18 nfet_01v8, 32 pfet_01v8, 9 pfet_01v8_lvt |
| dac_unit | Circuits match uniquely | 4 nfet_01v8 |
| array_bias | Circuits match uniquely | 2 MIM, 116 nfet_01v8, 5 pfet_01v8, 5 pfet_01v8_lvt, 1 res_high_po_2p85 |
| bit_driver | Circuits match uniquely | 4 nfet_01v8, 4 pfet_01v8 |
| buffer | Circuits match uniquely | 3 MIM, 3 nfet_01v8, 6 nfet_01v8_lvt, 4 pfet_01v8, 5 pfet_01v8_lvt, 5 res_high_po_0p69, 18 res_high_po_2p85 |

No cell reported a property error, so every W, L, nf and value agrees. For the buffer the sorted instance lines of both netlists were also compared after the bracketed vector names (XR[25], rf[15]) were written without brackets, and they are identical.

Devices that the benches probe by name keep their old instance names (xm6, xm25, xmc0 and the others), either as scalar instances or as vectors in the form M[9..0], which netlists without brackets.

## Benches after the change

At tt_27C_1v80 (signoff sim, one run each, on the redrawn netlists with the new resistors and the bias stand-ins of that day, before finding 16 of the design review mended their pcas), bias_gen_op gives iref = 10.007 uA, array_bias_op iaref = 4.0008 uA, buffer_op 0.20002 V and 1.1998 V at codes 0 and 255 with 5.22 nA of clamp leakage, buffer_ac 76.2 and 88.1 degrees of phase margin, and buffer_step 0.95 us and 0.96 us of settling. These are the figures that doc/buffer_sizing.md held before the change, within 0.5 degrees.

## Later changes

The drawings changed after that comparison, and the table above describes them as they were then. The unit cell takes its copy count as the parameter units, which every device passes to mult and m, and array_bias draws each group of identical copies as one instance of mult = m = count (commit 9147f71, compared by the tester's transfer in doc/notes/dac_array.md). The buffer's M3 and M4 are two fingers each (doc/notes/buffer.md), and trim_offset's switch pairs have 2^k fingers for bit k (doc/notes/trim_offset.md). No netgen comparison with the earlier netlists was run for these, since each changes the netlist on purpose. Once bias_gen was drawn, its estimated wire loads Cwire_pbias and Cwire_pcas (0.3 pF each) left the drawing, since the macro simulates the extracted wiring and LVS refuses ideal capacitors. The netlist differs from the one before by those two lines alone (a diff of both netlists, commit ae56e58).
