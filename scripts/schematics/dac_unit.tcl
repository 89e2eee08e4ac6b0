source [file join [file dirname [info script]] .. schematic.tcl]

schematic::begin dac_unit
schematic::ports -300 -300 20 {
    iopin vdd
    iopin vss
    iopin sum
    ipin ng
    ipin ncas
    ipin on
    ipin off
}

# switch pair
schematic::fet M3 nfet_01v8 0 -200 0.42 0.15 {d sum g on s tail b vss} \
    "minimum switch, small gate load"
schematic::fet M4 nfet_01v8 300 -200 0.42 0.15 {d vdd g off s tail b vss} \
    "matches the on switch"

# cascode and sink
schematic::fet M2 nfet_01v8 0 -60 0.5 1 {d tail g ncas s src b vss} \
    "cascode, weak inversion for low vdsat"
schematic::fet M1 nfet_01v8 0 80 0.5 20 {d src g ng s vss b vss} \
    "10 um2 sink for 1 % sigma"

schematic::write
