source [file join [file dirname [info script]] .. schematic.tcl]

set fraction_width 2.51

schematic::begin halfscale_source {fet {40 -8} res {20 -8} mim {30 -8} capa {30 -8}}
schematic::ports -400 -300 30 {
    iopin vdd
    iopin vss
    ipin pbias
    ipin pcas
    opin sum
}

schematic::text "nine whole units and one 37/51 leg, 248/255 of i_ref" 0 -120 0.3
for {set i 0} {$i < 9} {incr i} {
    set x [expr {300 * $i}]
    schematic::unit MP$i $x 0 "d x$i g pbias s vdd b vdd" "mirror unit, i_ref/10"
    schematic::unit_cascode MC$i $x 130 "d sum g pcas s x$i b vdd" "unit cascode"
}
schematic::fet MPF pfet_01v8 2700 0 $fraction_width 4 {d xf g pbias s vdd b vdd} \
    "width set for 0.7255 ua at tt"
schematic::unit_cascode MCF 2700 130 {d sum g pcas s xf b vdd} "unit cascode"

schematic::write
