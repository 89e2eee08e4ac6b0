barrel-trim output resistance at codes 0, 128 and 255
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/barrel_trim.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference taps
.include $ROOT/benches/reference.inc
vreference vref_tap 0 {vref}
rreference vref_tap vref {tap_resistance}
creference vref 0 {tap_capacitance}
vsumlevel vsum_tap 0 {vsum}
rsumlevel vsum_tap vsum {tap_resistance}
csumlevel vsum 0 {tap_capacitance}

* one source a code pin, so that the code can be set between analyses
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
vbit7 bit7 0 0
vhigh high 0 {vdd}
vlow low 0 0
rcode0 bit0 code0 1k
rcode1 bit1 code1 1k
rcode2 bit2 code2 1k
rcode3 bit3 code3 1k
rcode4 bit4 code4 1k
rcode5 bit5 code5 1k
rcode6 bit6 code6 1k
rcode7 bit7 code7 1k
roffset0 low trim_offset0 1k
roffset1 low trim_offset1 1k
roffset2 low trim_offset2 1k
roffset3 high trim_offset3 1k
rgain0 low trim_gain0 1k
rgain1 low trim_gain1 1k
rgain2 low trim_gain2 1k
rgain3 high trim_gain3 1k

xdut vdd vss vref vsum code0 code1 code2 code3 code4 code5 code6 code7
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_gain0 trim_gain1 trim_gain2 trim_gain3 out barrel_trim
rload out vss 10k
cload out vss 10p

* test current into out, zero at DC
iprobe vss out dc 0 ac 1

.control
set num_threads=1
save out vdd
op
let supply = v(vdd)
set supply_level = "$&supply"

* The load's 10 kOhm sits in parallel with the macro, so it is taken out of
* the measured impedance.
foreach code 0 128 255
  if $code = 128
    alter vbit7 dc = $supply_level
  end
  if $code = 255
    foreach bit 0 1 2 3 4 5 6 7
      alter vbit{$bit} dc = $supply_level
    end
  end
  op
  ac dec 10 0.1 1meg
  let measured = v(out)
  let macro = 1 / (1 / measured - 1 / 10k)
  let magnitude = mag(macro)
  meas ac rout find magnitude at=1
  meas ac zout_1k find magnitude at=1k
  echo "rout_code{$code}_ohm = $&rout"
  echo "zout_code{$code}_1khz_ohm = $&zout_1k"
  destroy all
end
.endc
.end
