source [file join [file dirname [info script]] .. schematic.tcl]

schematic::begin trim_gain
schematic::ports -400 -500 20 {
    iopin vdd
    iopin vss
    ipin pbias
    ipin pcas
    iopin aref
    ipin b0
    ipin b1
    ipin b2
    ipin b3
}

# one mirror unit into an eight-finger nmos diode
schematic::unit MP1 0 -300 {s vdd g pbias d pd1 b vdd} "mirror unit, 1 ua"
schematic::unit_cascode MC1 0 -200 {s pd1 g pcas d nin b vdd} "lvt cascode unit"
for {set k 1} {$k <= 8} {incr k} {
    set note "diode unit"
    if {$k == 1} {
        set note "diode unit, 125 na"
    }
    schematic::fet MN$k nfet_01v8 [expr {200 * ($k - 1)}] 100 1 8 {d nin g nin s vss b vss} $note
}

# one finger feeds the pmos diode, one finger pulls the fixed 8 steps from aref
schematic::fet MN9 nfet_01v8 1800 100 1 8 {d pg g nin s vss b vss} "one diode unit, 125 na"
schematic::fet MN10 nfet_01v8 2000 100 1 8 {d aref g nin s vss b vss} "fixed pull of 8 steps"
for {set k 0} {$k < 8} {incr k} {
    set note "step diode"
    if {$k == 0} {
        set note "step diode, 15.6 na"
    }
    schematic::fet MP[expr {$k + 2}] pfet_01v8 [expr {400 + 200 * $k}] -300 2 8 \
        {s vdd g pg d pg b vdd} $note
}

# binary step sources with steering pairs
set unit 0
for {set k 0} {$k < 4} {incr k} {
    set x [expr {2400 + 1000 * $k}]
    for {set j 0} {$j < 2 ** $k} {incr j} {
        incr unit
        schematic::fet MB$unit pfet_01v8 [expr {$x + 200 * ($j % 4)}] [expr {-500 - 120 * ($j / 4)}] \
            2 8 "s vdd g pg d t$k b vdd" "step unit, copy of diode"
    }
    schematic::fet MS$k pfet_01v8_lvt $x -160 1 0.35 "s t$k g bn$k d aref b vdd" \
        "lvt switch, low on-voltage"
    schematic::fet MD$k pfet_01v8_lvt [expr {$x + 200}] -160 1 0.35 "s t$k g bb$k d vss b vdd" \
        "dump switch, same size"
}

# bit inverters
for {set k 0} {$k < 4} {incr k} {
    set x [expr {2400 + 1000 * $k}]
    set right [expr {$x + 200}]
    schematic::fet MIP$k pfet_01v8 $x 100 0.84 0.15 "s vdd g b$k d bn$k b vdd" "minimum inverter"
    schematic::fet MIN$k nfet_01v8 $x 200 0.42 0.15 "d bn$k g b$k s vss b vss" "minimum inverter"
    schematic::fet MJP$k pfet_01v8 $right 100 0.84 0.15 "s vdd g bn$k d bb$k b vdd" "minimum inverter"
    schematic::fet MJN$k nfet_01v8 $right 200 0.42 0.15 "d bb$k g bn$k s vss b vss" "minimum inverter"
}

schematic::write
