source [file join [file dirname [info script]] .. schematic.tcl]

set bottom_width 0.5
set bottom_length 6

schematic::begin array_bias
schematic::ports -400 -500 20 {
    iopin vdd
    iopin vss
    ipin pbias
    ipin pcas
    iopin aref
    opin ng
    opin ncas
}

# pmos copy of i_ref into aref, four units
for {set k 1} {$k <= 4} {incr k} {
    set x [expr {200 * ($k - 1)}]
    schematic::unit MP$k $x -300 "s vdd g pbias d pd$k b vdd" "mirror unit, 1 ua"
    schematic::unit_cascode MC$k $x -200 "s pd$k g pcas d aref b vdd" "lvt cascode unit"
}

# cascode bias replica, one unit
schematic::unit MP5 1000 -300 {s vdd g pbias d pd5 b vdd} "mirror unit, 1 ua"
schematic::unit_cascode MC5 1000 -200 {s pd5 g pcas d ncas b vdd} "lvt cascode unit"
for {set k 0} {$k < 13} {incr k} {
    set note "cascode copy"
    if {$k == 0} {
        set note "cascode copy, 13 carry 1 ua"
    }
    schematic::fet MR[expr {$k + 2}] nfet_01v8 [expr {1000 + 200 * $k}] -60 0.5 1 \
        {d ncas g ncas s rep b vss} $note
}
schematic::fet MR1 nfet_01v8 1000 80 $bottom_width $bottom_length {d rep g ncas s vss b vss} \
    "triode, sets sink vds near 0.27 v"

# gate line tap and decoupling
schematic::segment R1 3800 -200 {p aref m ng b vss} "one rb segment, no dc current"
schematic::mim C1 4000 -200 40 40 {c0 ng c1 vss} "3.2 pf holds ng on code steps"
schematic::mim C2 4200 -200 30 30 {c0 ncas c1 vss} "1.8 pf holds ncas"

# 51 reference units, diode connected at aref
for {set k 0} {$k < 51} {incr k} {
    set x [expr {200 * ($k % 17)}]
    set y [expr {300 + 400 * ($k / 17)}]
    set unit [expr {$k + 1}]
    schematic::fet MN[expr {2 * $k + 2}] nfet_01v8 $x $y 0.5 1 "d aref g ncas s ns$unit b vss" \
        "copy of unit cascode"
    schematic::fet MN[expr {2 * $k + 1}] nfet_01v8 $x [expr {$y + 140}] 0.5 20 \
        "d ns$unit g ng s vss b vss" "copy of unit sink"
}

schematic::write
