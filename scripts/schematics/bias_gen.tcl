source [file join [file dirname [info script]] .. schematic.tcl]

schematic::begin bias_gen {fet {40 -8} res {20 -8} mim {30 -8} capa {30 -8}}
schematic::ports -400 -300 30 {
    iopin vdd
    iopin vss
    ipin vref
    opin pbias
    opin pcas
}

schematic::text "reference branch, ten units into rb" 0 -120 0.3
for {set i 0} {$i < 10} {incr i} {
    set x [expr {300 * $i}]
    schematic::unit MR$i $x 0 {d xr g pbias s vdd b vdd} "mirror unit, i_ref/10"
    schematic::unit_cascode MC$i $x 130 {d fb g pcas s xr b vdd} "lvt cascode, low gate"
}

schematic::text "rb, 16 segments" 0 280 0.3
set nodes [list fb]
for {set i 1} {$i < 16} {incr i} {
    lappend nodes r$i
}
lappend nodes vss
for {set i 0} {$i < 16} {incr i} {
    set x [expr {$i < 8 ? 0 : 300}]
    set y [expr {380 + 100 * ($i % 8)}]
    set nets [list p [lindex $nodes $i] m [lindex $nodes $i+1] b vss]
    schematic::segment RB[expr {$i + 1}] $x $y $nets "same segment as rf"
}

schematic::text "folded cascode ota" 800 280 0.3
schematic::unit MT 800 400 {d tail g pbias s vdd b vdd} "tail unit, 1 ua"
schematic::fet M1 pfet_01v8_lvt 800 530 14 14 {d n3 g fb s tail b vdd} "lvt pair, area for offset"
schematic::fet M2 pfet_01v8_lvt 1100 530 14 14 {d n4 g vref s tail b vdd} "lvt pair, area for offset"
schematic::fet M3 nfet_01v8 800 800 12 12 {d n3 g nbn s vss b vss} "fold sink, area for offset"
schematic::fet M4 nfet_01v8 1100 800 12 12 {d n4 g nbn s vss b vss} "fold sink, area for offset"
schematic::fet M7 pfet_01v8 1400 400 4 8 {d nd g nd s vdd b vdd} "unit density, nd tracks pbias"
schematic::fet M8 pfet_01v8 1700 400 4 8 {d pbias g nd s vdd b vdd} "unit density, nd tracks pbias"
schematic::fet M5 nfet_01v8 1400 660 4 1 {d nd g ncb s n3 b vss} "fold cascode, small vdsat"
schematic::fet M6 nfet_01v8 1700 660 4 1 {d pbias g ncb s n4 b vss} "fold cascode, small vdsat"

schematic::text "cascode gate bias" 2100 280 0.3
schematic::unit MH1 2100 400 {d ncb g pbias s vdd b vdd} "unit copy, 1 ua"
schematic::fet MHN nfet_01v8 2100 560 1 8 {d ncb g ncb s vss b vss} "narrow diode sets ncb"
schematic::unit MH2 2400 400 {d nbn g pbias s vdd b vdd} "unit copy, 1 ua"
schematic::fet MNBC nfet_01v8 2400 560 8 1 {d nbn g ncb s nby b vss} "twice m5 at twice current"
schematic::fet MNB nfet_01v8 2400 700 12 12 {d nby g nbn s vss b vss} "replica of fold sink"
schematic::fet MCD pfet_01v8_lvt 2700 400 1 4 {d pcas g pcas s vdd b vdd} "narrow lvt diode sets unit vsd"
schematic::fet MCN nfet_01v8 2700 560 1 8 {d pcas g ncb s vss b vss} "copy of mhn, 1 ua"

schematic::text "start-up" 3000 280 0.3
schematic::fet MSU1 pfet_01v8 3000 400 0.42 15 {d su g vss s vdd b vdd} "long weak pull-up"
schematic::fet MSU2 pfet_01v8 3000 530 0.42 15 {d st g vss s su b vdd} "long weak pull-up"
schematic::fet MSD nfet_01v8 3000 660 2 1 {d st g ncb s vss b vss} "outruns pull-up once biased"
schematic::fet MS nfet_01v8 3300 530 0.42 1 {d pbias g st s vss b vss} "small, pulls pbias low"

schematic::text "decoupling" 3600 280 0.3
schematic::mim CP 3600 400 50 50 {c0 pbias c1 vdd} "about 5 pf, sets loop pole"
schematic::mim CC 3600 560 20 20 {c0 pcas c1 vdd} "0.8 pf to vdd, pcas follows fast supply steps as pbias does"
schematic::capa Cwire_pbias 3900 400 0.3p {p pbias m vss} "estimated wire load"
schematic::capa Cwire_pcas 3900 560 0.3p {p pcas m vss} "estimated wire load"

schematic::write
