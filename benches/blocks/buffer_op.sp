buffer operating point at codes 0 and 255

vdd vdd 0 {vdd}
.include $ROOT/benches/reference.inc
vvsum vsum_src 0 {vsum}
rvsum vsum_src vsum {tap_resistance}
cvsum vsum 0 {tap_capacitance}

.include $ROOT/benches/blocks/standin_rb.inc

* code 0: i_ref pushed into sum
vss0 vss0 0 0
xdut0 vdd vss0 vsum sum0 out0 pbias pcas buffer
fsum0 0 sum0 vrb_sense 1
csum0 sum0 0 1p
rload0 out0 0 10k
cload0 out0 0 10p

* code 255: i_ref pulled from sum
vss255 vss255 0 0
xdut255 vdd vss255 vsum sum255 out255 pbias pcas buffer
fsum255 sum255 0 vrb_sense 1
csum255 sum255 0 1p
rload255 out255 0 10k
cload255 out255 0 10p

* first stage at its floor: loop open, sum held 50 mV below vsum
vss_floor vss_floor 0 0
vsum_floor sum_floor 0 {vsum - 0.05}
xdutfloor vdd vss_floor vsum sum_floor out_floor pbias pcas buffer
rload_floor out_floor 0 10k
cload_floor out_floor 0 10p

.control
set num_threads=1
op

let out_code0_v = v(out0)
let out_code255_v = v(out255)
let vsum_error_mv = (v(sum0) - v(vsum)) * 1e3
let vsum_error_code255_mv = (v(sum255) - v(vsum)) * 1e3
let i6_code0_ua = abs(@m.xdut0.xm6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let i6_code255_ua = abs(@m.xdut255.xm6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let first_stage_low_v = v(xdut255.n1)
let vsg6_code255_v = v(vdd) - v(xdut255.n1)
let first_stage_floor_v = v(xdutfloor.n1)
let vsg6_max_v = v(vdd) - v(xdutfloor.n1)
let first_stage_linear_floor_v = v(xdut255.x2) + @m.xdut255.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vsg6_linear_max_v = v(vdd) - first_stage_linear_floor_v
let idd_ua = i(vss255) * 1e6
let clamp_leak_na = @m.xdut0.xm25.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9

* smallest vds - vdsat over every transistor at both codes
let headroom = 10
foreach dut xdut0 xdut255
  foreach dev xm5 xm7 xm8
    let margin = abs(@m.{$dut}.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$dut}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < headroom
      let headroom = margin
    end
  end
  foreach dev xm1 xm2 xm1c xm2c xm24 xm25
    let margin = abs(@m.{$dut}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$dut}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if margin < headroom
      let headroom = margin
    end
  end
  foreach dev xm10 xm11 xm20 xm21
    let margin = abs(@m.{$dut}.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$dut}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < headroom
      let headroom = margin
    end
  end
  foreach dev xm3 xm4 xm6 xm12 xm13
    let margin = abs(@m.{$dut}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$dut}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin < headroom
      let headroom = margin
    end
  end
end
let headroom_mv = headroom * 1e3

echo "out_code0_v = $&out_code0_v"
echo "out_code255_v = $&out_code255_v"
echo "vsum_error_mv = $&vsum_error_mv"
echo "vsum_error_code255_mv = $&vsum_error_code255_mv"
echo "i6_code0_ua = $&i6_code0_ua"
echo "i6_code255_ua = $&i6_code255_ua"
echo "vsg6_code255_v = $&vsg6_code255_v"
echo "first_stage_low_v = $&first_stage_low_v"
echo "first_stage_floor_v = $&first_stage_floor_v"
echo "vsg6_max_v = $&vsg6_max_v"
echo "first_stage_linear_floor_v = $&first_stage_linear_floor_v"
echo "vsg6_linear_max_v = $&vsg6_linear_max_v"
echo "idd_ua = $&idd_ua"
echo "clamp_leak_na = $&clamp_leak_na"
echo "headroom_mv = $&headroom_mv"
.endc
.end
