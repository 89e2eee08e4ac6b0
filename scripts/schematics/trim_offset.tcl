source [file join [file dirname [info script]] .. schematic.tcl]

schematic::begin trim_offset {fet {40 -8} res {20 -8} mim {30 -8} capa {30 -8}}
schematic::ports -400 -300 30 {
    iopin vdd
    iopin vss
    ipin pbias
    ipin pcas
    opin sum
    ipin b0
    ipin b1
    ipin b2
    ipin b3
}

schematic::text "one unit, then 1 ua x 2/3 into a bank of 17, 39.2 na each" 0 -120 0.3
schematic::unit MU 0 0 {d xu g pbias s vdd b vdd} "mirror unit, 1 ua"
schematic::unit_cascode MUC 0 130 {d nt g pcas s xu b vdd} "unit cascode"
for {set i 1} {$i <= 3} {incr i} {
    schematic::fet MND$i nfet_01v8 [expr {300 * ($i - 1)}] 300 2 8 {d nt g nt s vss b vss} \
        "diode share, 1/3 ua"
}
for {set i 1} {$i <= 2} {incr i} {
    schematic::fet MNO$i nfet_01v8 [expr {600 + 300 * $i}] 300 2 8 {d ptrim g nt s vss b vss} \
        "copy of diode share"
}

schematic::text "bank, i_u/2 per device" 0 420 0.3
for {set i 1} {$i <= 17} {incr i} {
    schematic::fet MB$i pfet_01v8 [expr {300 * ($i - 1)}] 520 2 8 {d ptrim g ptrim s vdd b vdd} \
        "bank device, i_u/2"
}

schematic::text "binary sources, cascodes and steering switches" 0 660 0.3
set x 0
for {set k 0} {$k < 4} {incr k} {
    set sources [expr {2 ** $k}]
    set right [expr {$x + 300}]
    for {set j 1} {$j <= $sources} {incr j} {
        schematic::fet MS${k}_$j pfet_01v8 [expr {$x + 300 * ($j - 1)}] 760 2 8 \
            "d s$k g ptrim s vdd b vdd" "same as bank device"
    }
    schematic::fet MC$k pfet_01v8_lvt $x 900 [expr {2 * $sources}] 1 "d y$k g pcas s s$k b vdd" \
        "$sources fingers, one per source" $sources
    schematic::fet MON$k nfet_01v8 $x 1040 0.42 0.5 "d y$k g bn$k s sum b vss" \
        "switch to sum, low leakage"
    schematic::fet MOFF$k nfet_01v8 $right 1040 0.42 0.5 "d y$k g bb$k s vss b vss" "switch to vss"
    schematic::fet MIP$k pfet_01v8 $x 1200 0.84 0.15 "d bn$k g b$k s vdd b vdd" "inverter, static"
    schematic::fet MIN$k nfet_01v8 $x 1300 0.42 0.15 "d bn$k g b$k s vss b vss" "inverter, static"
    schematic::fet MBP$k pfet_01v8 $right 1200 0.84 0.15 "d bb$k g bn$k s vdd b vdd" "buffer, static"
    schematic::fet MBN$k nfet_01v8 $right 1300 0.42 0.15 "d bb$k g bn$k s vss b vss" "buffer, static"
    set x [expr {$x + 300 * max($sources, 2) + 200}]
}

schematic::write
