* barrel_trim: 8-bit current-steering DAC with trimmed transimpedance output

.subckt barrel_trim vdd vss vref vsum code0 code1 code2 code3 code4 code5 code6 code7
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_gain0 trim_gain1 trim_gain2 trim_gain3 out

* reference current and mirror gates
xbias vdd vss vref pbias pcas bias_gen

* current into sum, half scale less the offset trim's share
xhalfscale vdd vss pbias pcas sum halfscale_source
xoffset vdd vss pbias pcas sum trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset

* unit array and its reference branch
xgain vdd vss pbias pcas aref trim_gain0 trim_gain1 trim_gain2 trim_gain3 trim_gain
xarray vdd vss sum pbias pcas aref code0 code1 code2 code3 code4 code5 code6 code7 dac_array

* transimpedance output stage
xbuffer vdd vss vsum sum out pbias pcas buffer

.ends barrel_trim
