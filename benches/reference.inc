* output of the chip's reference at the vref and vsum pins: a resistive tap
* with its decoupling to vss
.param tap_resistance = 20k
.param tap_capacitance = 5p
