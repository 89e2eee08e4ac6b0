buffer full-scale step at sum

vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vvsum vsum_src 0 {vsum}
rvsum vsum_src vsum {tap_resistance}
cvsum vsum 0 {tap_capacitance}

.include $ROOT/benches/blocks/standin_rb.inc

* sum current steps from i_ref pushed (code 0) to i_ref pulled (code 255) and back
vstep step 0 pwl(0 1 1u 1 1.01u -1 4u -1 4.01u 1)
vss_dut vss 0 0
xdut vdd vss vsum sum out pbias pcas buffer
bsum 0 sum i=i(vrb_sense)*v(step)
csum sum 0 1p
rload out 0 10k
cload out 0 10p

.control
set num_threads=1
tran 2n 7u
meas tran out_low find v(out) at=0.99u
meas tran out_high find v(out) at=3.99u
meas tran out_end find v(out) at=6.99u
let rise_error = abs(v(out) - out_high)
let fall_error = abs(v(out) - out_end)
meas tran rise_end when rise_error=1.96m cross=last from=1u to=3.99u
meas tran fall_end when fall_error=1.96m cross=last from=4u to=6.99u
meas tran sum_min min v(sum)
meas tran sum_max max v(sum)
let rise_us = (rise_end - 1u) * 1e6
let fall_us = (fall_end - 4u) * 1e6
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "sum_min_v = $&sum_min"
echo "sum_max_v = $&sum_max"
.endc
.end
