barrel-trim output noise at codes 0, 128 and 255
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/barrel_trim.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference taps
.include $ROOT/benches/reference.inc
vreference vref_tap 0 {vref}
rreference vref_tap vref {tap_resistance}
creference vref 0 {tap_capacitance}
vsumlevel vsum_tap 0 dc {vsum} ac 1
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

* KLU breaks .noise
.option sparse

.control
set num_threads=1
op
let supply = v(vdd)
set supply_level = "$&supply"

foreach code 0 128 255
  if $code = 128
    alter vbit7 dc = $supply_level
  end
  if $code = 255
    foreach bit 0 1 2 3 4 5 6 7
      alter vbit{$bit} dc = $supply_level
    end
  end

  * integrated, 0.5 Hz to 150 Hz
  noise v(out) vsumlevel dec 10 0.5 150
  let band_uv = onoise_total * 1e6
  echo "noise_code{$code}_150hz_uv = $&band_uv"
  destroy all

  * integrated to 10 kHz, with the share of Rb's 16 segments
  * Rb is named from the bias_gen schematic. Rf's segments lose their names in
  * the extracted buffer, so Rb stands for the poly resistors here.
  noise v(out) vsumlevel dec 10 0.5 10k 1
  let wide_uv = onoise_total * 1e6
  let rb_square = 0
  foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let rb_square = rb_square + onoise_total_r.xdut.xbias.xrb{$segment}.x0.rbody^2 + onoise_total_r.xdut.xbias.xrb{$segment}.x0.rhead^2
  end
  let rb_uv = sqrt(rb_square) * 1e6
  echo "noise_code{$code}_10khz_uv = $&wide_uv"
  echo "rb_noise_code{$code}_10khz_uv = $&rb_uv"
  destroy all

  * density on a grid that holds 10 Hz and 1 kHz
  noise v(out) vsumlevel dec 10 1 1meg 1
  setplot previous
  let frequency_hz = real(frequency)
  let density = onoise_spectrum
  let at10 = vecmax(density * (abs(frequency_hz - 10) lt 0.01))
  let at1k = vecmax(density * (abs(frequency_hz - 1000) lt 0.1))
  let rb_density_square = 0 * density
  foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let rb_density_square = rb_density_square + onoise_r.xdut.xbias.xrb{$segment}.x0.rbody^2 + onoise_r.xdut.xbias.xrb{$segment}.x0.rhead^2
  end
  let rb_density = sqrt(rb_density_square)
  let rb_at1k = vecmax(rb_density * (abs(frequency_hz - 1000) lt 0.1))
  let at10_nv = at10 * 1e9
  let at1k_nv = at1k * 1e9
  let rb_at1k_nv = rb_at1k * 1e9
  echo "density_code{$code}_10hz_nv = $&at10_nv"
  echo "density_code{$code}_1khz_nv = $&at1k_nv"
  echo "rb_density_code{$code}_1khz_nv = $&rb_at1k_nv"
  wrdata noise_code{$code}.txt density rb_density
  destroy all
end
.endc
.end
