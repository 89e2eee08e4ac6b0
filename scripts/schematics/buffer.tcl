source [file join [file dirname [info script]] .. schematic.tcl]

schematic::begin buffer {fet {110 -10} res {60 -10} mim {60 -10} capa {60 -10}}

# ports, in the contract order
schematic::ports -300 -400 20 {
    iopin vdd
    iopin vss
    ipin vsum
    iopin sum
    opin out
    ipin pbias
    ipin pcas
}

# bias: two mirror units into the nmos diode
for {set i 0} {$i < 2} {incr i} {
    set x [expr {-100 + 200 * $i}]
    schematic::unit M[expr {10 + $i}] $x 0 "d nbias_u$i g pbias s vdd b vdd" \
        "bias unit, 1 ua"
    schematic::unit_cascode M[expr {12 + $i}] $x 100 "d nbias g pcas s nbias_u$i b vdd" \
        "unit cascode"
}
schematic::fet M8 nfet_01v8 0 260 4 1 {d nbias g nbias s vss b vss} \
    "2 ua diode, finger of tail and sink"

# first stage
schematic::fet M5 nfet_01v8 550 440 24 1 {d tail g nbias s vss b vss} \
    "tail 12 ua, six diode fingers" 6
schematic::fet M1 nfet_01v8_lvt 400 300 40 1 {d x1 g sum s tail b vss} \
    "weak inversion, 6 ua each, gm 130 us" 4
schematic::fet M2 nfet_01v8_lvt 700 300 40 1 {d x2 g vsum s tail b vss} "matches m1" 4
schematic::fet M1C nfet_01v8_lvt 400 200 40 0.5 {d n2 g nclamp s x1 b vss} \
    "cascode, gain of m1 alone is 100" 4
schematic::fet M2C nfet_01v8_lvt 700 200 40 0.5 {d n1 g nclamp s x2 b vss} "matches m1c" 4
schematic::fet M3 pfet_01v8_lvt 400 60 16 4 {d n2 g n2 s vdd b vdd} \
    "lvt like m6, long for gain and offset"
schematic::fet M4 pfet_01v8_lvt 700 60 16 4 {d n1 g n2 s vdd b vdd} "matches m3"

# second stage
schematic::fet M6 pfet_01v8_lvt 1100 100 128 1 {d out g n1 s vdd b vdd} \
    "gm 600 us at 60 ua, vsg 0.85 v at 180 ua" 32
schematic::fet M7 nfet_01v8 1100 420 100 1 {d out g nbias s vss b vss} \
    "sink 50 ua, 25 diode fingers" 25
schematic::segment R1 1400 20 {p n1 m nz b vss} "rz, two rf segments, over 3.6/gm6"
schematic::segment R2 1400 100 {p nz m ncomp b vss} "second rz segment"
schematic::mim C1 1400 260 50 50 {c0 ncomp c1 out} "cc 5 pf, half the load"

# feedback: 16 segments from sum to out
for {set i 0} {$i < 16} {incr i} {
    set top rf$i
    set bottom rf[expr {$i + 1}]
    set note "rf segment"
    if {$i == 0} {
        set top sum
        set note "rf segment, same as rb"
    }
    if {$i == 15} {
        set bottom out
    }
    schematic::segment R[expr {10 + $i}] 1800 [expr {-200 + 80 * $i}] \
        "p $top m $bottom b vss" $note
}
schematic::mim C2 2100 -200 31.5 31.5 {c0 sum c1 out} "cf 2 pf, rf cf near 100 ns"

# clamp on sum, its gate from a replica at 0.47 v
for {set i 0} {$i < 2} {incr i} {
    schematic::unit M[expr {20 + $i}] [expr {2400 + 200 * $i}] 100 \
        {d nclamp g pbias s vdd b vdd} "unit without cascode, no room"
}
schematic::fet M24 nfet_01v8_lvt 2500 260 4 1 {d nclamp g nclamp s clamp_ref b vss} \
    "replica of m25 at 2 ua"
for {set i 0} {$i < 5} {incr i} {
    set top rr$i
    set bottom rr[expr {$i + 1}]
    set note "clamp level segment"
    if {$i == 0} {
        set top clamp_ref
        set note "4.6 rb, 0.46 v at 2 ua"
    }
    if {$i == 4} {
        set bottom vss
    }
    schematic::res R[expr {30 + $i}] 2500 [expr {400 + 80 * $i}] 0.69 96 \
        "p $top m $bottom b vss" $note
}
schematic::fet M25 nfet_01v8_lvt 2900 260 16 1 {d vdd g nclamp s sum b vss} \
    "four replicas, 8 ua at 0.46 v" 4
schematic::mim C3 2900 460 16 16 {c0 nclamp c1 vss} "holds clamp gate on a fast edge"

# estimated wire loads
schematic::capa Cwire_sum 2100 100 0.2p {p sum m vss} "estimated wire load"
schematic::capa Cwire_out 2100 260 0.1p {p out m vss} "estimated wire load"

schematic::write
