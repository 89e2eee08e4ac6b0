* Estimated wire loads of one dac_unit tile, typed from the capacitance that
* Magic extracts from layout/dac_unit.tcl, each with m = units so that every copy
* carries its own. The Makefile puts them into the unit's netlist for the
* schematic array.

* gate lines
cwire_ng ng vss 17f m={units}
cwire_ng_vdd ng vdd 0.44f m={units}
cwire_ng_ncas ng ncas 0.65f m={units}
cwire_ng_mid ng mid 0.31f m={units}
cwire_ng_src ng src 0.2f m={units}
cwire_ncas ncas vss 2.5f m={units}
cwire_ncas_vdd ncas vdd 1.8f m={units}
cwire_ncas_src ncas src 0.34f m={units}

* switch lines, and what they still couple into ng, ncas and sum
cwire_on on vss 2.4f m={units}
cwire_on_vdd on vdd 1.5f m={units}
cwire_off off vss 4.2f m={units}
cwire_on_ng on ng 0.077f m={units}
cwire_off_ng off ng 0.026f m={units}
cwire_on_ncas on ncas 0.057f m={units}
cwire_off_ncas off ncas 0.048f m={units}
cwire_on_sum on sum 0.017f m={units}
cwire_off_sum off sum 0.13f m={units}

* summing node and the stack's inner nodes
cwire_sum sum vss 2.5f m={units}
cwire_sum_tail sum tail 0.14f m={units}
cwire_mid mid vss 0.58f m={units}
cwire_src src vss 0.54f m={units}
cwire_tail tail vss 0.4f m={units}
