source [file join [file dirname [info script]] .. schematic.tcl]

set pull_up_width 2
set pull_down_width 0.42
set pull_down_length 1

schematic::begin bit_driver
schematic::ports -400 -300 20 {
    iopin vdd
    iopin vss
    ipin d
    opin on
    opin off
}

# input buffers
schematic::fet M1 pfet_01v8 0 -100 0.84 0.15 {s vdd g d d db b vdd} "small input inverter"
schematic::fet M2 nfet_01v8 0 100 0.42 0.15 {d db g d s vss b vss} "minimum nmos"
schematic::fet M3 pfet_01v8 300 -100 0.84 0.15 {s vdd g db d dp b vdd} "small, drives the off stage"
schematic::fet M4 nfet_01v8 300 100 0.42 0.15 {d dp g db s vss b vss} "minimum nmos"

# skewed output stages, fast rise and slow fall
schematic::fet M5 pfet_01v8 600 -100 $pull_up_width 0.15 {s vdd g db d on b vdd} \
    "strong pull-up, fast rise"
schematic::fet M6 nfet_01v8 600 100 $pull_down_width $pull_down_length {d on g db s vss b vss} \
    "weak pull-down, slow fall"
schematic::fet M7 pfet_01v8 900 -100 $pull_up_width 0.15 {s vdd g dp d off b vdd} \
    "same as the on stage"
schematic::fet M8 nfet_01v8 900 100 $pull_down_width $pull_down_length {d off g dp s vss b vss} \
    "same as the on stage"

schematic::write
