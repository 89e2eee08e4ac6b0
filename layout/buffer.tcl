load buffer
snap internal

set pitch 0.8
set channels [dict create]
set taps [dict create]

proc grid {value} { return [format %.3f [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {level x y {half 0}} {
    if {$half == 0} { set half [dict get {1 0.13 2 0.14 3 0.16} $level] }
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::via${level}_draw
}

proc place {device x y params} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# Every row drops its sources and drains on met2 to met3 tracks in the channel below it
# and its gates to the channel above. Nets that reach several channels meet on met4 trunks.
proc channel {name base nets} {
    global channels pitch
    dict set channels $name [list $base $nets]
    return [expr {$base + [llength $nets] * $pitch}]
}

proc track_y {name net} {
    global channels pitch
    lassign [dict get $channels $name] base nets
    set index [lsearch -exact $nets $net]
    if {$index < 0} { error "$net has no track in $name" }
    return [expr {$base + 0.4 + $index * $pitch}]
}

proc tap {name net x} {
    global taps
    dict lappend taps [list $name $net] $x
}

# met2 from a terminal at (x, y) to the track of net, down or up
proc strap {x y name net} {
    set yt [track_y $name $net]
    if {$yt < $y} {
        rect metal2 [expr {$x - 0.13}] [expr {$yt - 0.2}] [expr {$x + 0.13}] $y
    } else {
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$yt + 0.2}]
    }
    via 2 $x $yt
    tap $name $net $x
}

# one gencell of fingers, a net for each stripe and for each gate
proc mos {device w l cx cy stripes gates below above body} {
    set nf [llength $gates]
    place $device $cx $cy [list w $w l $l nf $nf botc 0 viagl 100 viagr 100]
    # offsets of the generator's diffusion, gate pads and ring when gates contact on top only
    set p [expr {$l + 0.29}]
    if {[string match n* $device]} {
        set shift -0.155; set pad 0.12; set ring 0.63
    } else {
        set shift -0.18; set pad 0.14; set ring 0.655
    }
    set bottom [expr {$cy + $shift - $w / 2.0}]
    set top [expr {$cy + $shift + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $p}]
        box [grid [expr {$x - 0.13}]]um [grid [expr {$bottom + 0.2}]]um \
            [grid [expr {$x + 0.13}]]um [grid [expr {$top - 0.2}]]um
        sky130::via1_draw
        strap $x [expr {$bottom + 0.3}] $below [lindex $stripes $k]
    }
    set yg [expr {$cy + $w / 2.0 + $pad}]
    for {set f 0} {$f < $nf} {incr f} {
        set x [expr {$cx + ($f + 0.5 - $nf / 2.0) * $p}]
        set net [lindex $gates $f]
        via 1 $x $yg
        if {$net ne [lindex $stripes $f] || $net ne [lindex $stripes [expr {$f + 1}]]} {
            strap $x $yg $above $net
            continue
        }
        # a dummy's gate goes to its outer stripe, so it takes no track
        set xs [expr {$x + ($f < $nf / 2.0 ? -0.5 : 0.5) * $p}]
        rect metal2 [expr {min($x, $xs) - 0.13}] [expr {$yg - 0.18}] [expr {max($x, $xs) + 0.13}] [expr {$yg + 0.18}]
        rect metal2 [expr {$xs - 0.13}] [expr {$top - 0.3}] [expr {$xs + 0.13}] $yg
    }
    set hx [expr {$nf / 2.0 * $p + 0.57}]
    set hy [expr {$w / 2.0 + $ring}]
    foreach side {-1 1} {
        set x [expr {$cx + $side * $hx}]
        box [grid [expr {$x - 0.13}]]um [grid [expr {$cy - $hy + 0.3}]]um \
            [grid [expr {$x + 0.13}]]um [grid [expr {$cy - 0.5}]]um
        sky130::via1_draw
        strap $x [expr {$cy - $hy + 0.4}] $below $body
    }
}

proc mos_width {l nf} { return [expr {2 * ($nf / 2.0 * ($l + 0.29) + 0.57)}] }

# resistor rows: segment centres, end pads, series bridges and ring ties
proc res_geometry {kind l nx cx cy} {
    if {$kind eq "2p85"} { set p 3.33; set pw 1.405 } else { set p 1.17; set pw 0.295 }
    set hl [expr {$l / 2.0 - 0.08}]
    set xs {}
    for {set k 0} {$k < $nx} {incr k} { lappend xs [expr {$cx + ($k - ($nx - 1) / 2.0) * $p}] }
    return [dict create xs $xs pw $pw hx [expr {$nx / 2.0 * $p + 0.325}] \
        lo [expr {$hl + 0.055}] hi [expr {$hl + 2.1}] hy [expr {$hl + 2.725}] cy $cy cx $cx]
}

proc pad_y {geometry end} {
    set mid [expr {([dict get $geometry lo] + [dict get $geometry hi]) / 2.0}]
    return [expr {[dict get $geometry cy] + $end * $mid}]
}

proc bridge {geometry a b end} {
    set xs [dict get $geometry xs]
    set pw [dict get $geometry pw]
    set cy [dict get $geometry cy]
    set lo [expr {$cy + $end * [dict get $geometry lo]}]
    set hi [expr {$cy + $end * [dict get $geometry hi]}]
    set x1 [expr {[lindex $xs $a] + $pw - 0.1}]
    if {$b eq "ring"} {
        set x2 [expr {[dict get $geometry cx] + [dict get $geometry hx] + 0.115}]
    } else {
        set x2 [expr {[lindex $xs $b] - $pw + 0.1}]
    }
    rect metal1 $x1 [expr {min($lo, $hi)}] $x2 [expr {max($lo, $hi)}]
}

proc ring_to_left {geometry a end} {
    set xs [dict get $geometry xs]
    set cy [dict get $geometry cy]
    set lo [expr {$cy + $end * [dict get $geometry lo]}]
    set hi [expr {$cy + $end * [dict get $geometry hi]}]
    set x1 [expr {[dict get $geometry cx] - [dict get $geometry hx] - 0.115}]
    set x2 [expr {[lindex $xs $a] - [dict get $geometry pw] + 0.1}]
    rect metal1 $x1 [expr {min($lo, $hi)}] $x2 [expr {max($lo, $hi)}]
}

proc pad_strap {geometry k end name net} {
    set x [lindex [dict get $geometry xs] $k]
    set y [pad_y $geometry $end]
    via 1 $x $y [expr {[dict get $geometry pw] > 1 ? 0.5 : 0.13}]
    strap $x $y $name $net
}

proc ring_strap {geometry name net} {
    set x [expr {[dict get $geometry cx] - [dict get $geometry hx]}]
    set cy [dict get $geometry cy]
    set hy [dict get $geometry hy]
    box [grid [expr {$x - 0.13}]]um [grid [expr {$cy - $hy + 0.3}]]um \
        [grid [expr {$x + 0.13}]]um [grid [expr {$cy - $hy + 3.0}]]um
    sky130::via1_draw
    strap $x [expr {$cy - $hy + 0.4}] $name $net
}

# Rf row: dummy, Rf 16, dummy, Rz 2, dummy
set y [channel rsd 0 {vss sum out n1 ncomp}]
set rf_l 26.16
set rf [res_geometry 2p85 $rf_l 21 0 0]
set rf_cy [expr {$y + 1.0 + [dict get $rf hy]}]
set rf_cx [dict get $rf hx]
set rf [res_geometry 2p85 $rf_l 21 $rf_cx $rf_cy]
place res_high_po_2p85 $rf_cx $rf_cy [list l $rf_l nx 21 viagl 100 viagr 100]
for {set k 1} {$k < 16} {incr k} { bridge $rf $k [expr {$k + 1}] [expr {$k % 2 ? 1 : -1}] }
bridge $rf 18 19 1

# both ends of every dummy on vss
foreach end {1 -1} {
    ring_to_left $rf 0 $end
    bridge $rf 20 ring $end
}
pad_strap $rf 17 1 rsd vss
pad_strap $rf 17 -1 rsd vss
pad_strap $rf 1 -1 rsd sum
pad_strap $rf 16 -1 rsd out
pad_strap $rf 18 -1 rsd n1
pad_strap $rf 19 -1 rsd ncomp
ring_strap $rf rsd vss
set y [expr {$rf_cy + [dict get $rf hy] + 1.0}]

# row 1: M7 and M5 halves either side of M8, then M24 and M25
set y [channel c1sd $y {vss nbias tail out nclamp clamp_ref vdd sum}]
set cy [expr {$y + 1.0 + 2.63}]
set gate_top [channel c1g [expr {$cy + 2.63}] {nbias nclamp}]
set left {}
for {set k 0} {$k <= 15} {incr k} {
    lappend left [expr {$k % 2 == 0 ? "vss" : $k < 13 ? "out" : "tail"}]
}
set right {}
for {set k 0} {$k <= 16} {incr k} {
    lappend right [expr {$k % 2 ? "vss" : $k < 3 ? "tail" : "out"}]
}
set x 1.0
set w [mos_width 1 15]
mos nfet_01v8 4 1 [expr {$x + $w / 2}] $cy $left [lrepeat 15 nbias] c1sd c1g vss
set x [expr {$x + $w}]

# A lone finger keeps its drain at a diffusion edge, so M8 has a diffusion of its
# own with a dummy either side: one on vss, the other on nbias.
set w [mos_width 1 3]
mos nfet_01v8 4 1 [expr {$x + $w / 2}] $cy {vss vss nbias nbias} {vss nbias nbias} c1sd c1g vss
set x [expr {$x + $w}]
set w [mos_width 1 16]
mos nfet_01v8 4 1 [expr {$x + $w / 2}] $cy $right [lrepeat 16 nbias] c1sd c1g vss
set x [expr {$x + $w + 2}]
set w [mos_width 1 1]
mos nfet_01v8_lvt 4 1 [expr {$x + $w / 2}] $cy {nclamp clamp_ref} {nclamp} c1sd c1g vss
set x [expr {$x + $w + 2}]
set w [mos_width 1 4]
mos nfet_01v8_lvt 4 1 [expr {$x + $w / 2}] $cy {sum vdd sum vdd sum} [lrepeat 4 nclamp] c1sd c1g vss
set y $gate_top

# The pair and the cascodes are ABBA in units of two fingers that share a drain.
# Each diffusion then ends on a source stripe, and its end dummies sit on that
# source net (tail, x1 or x2).
set cascode_w [mos_width 0.5 4]
set pair_cx [expr {1.0 + 2 * $cascode_w}]

# row 2: input pair A A B B B B A A between dummies
set y [channel c2sd [expr {$y + 0.6}] {tail x1 x2 vss}]
set cy [expr {$y + 1.0 + 5.63}]
set gate_top [channel c2g [expr {$cy + 5.63}] {sum vsum}]
mos nfet_01v8_lvt 10 1 $pair_cx $cy {tail tail x1 tail x2 tail x2 tail x1 tail tail} \
    {tail sum sum vsum vsum vsum vsum sum sum tail} c2sd c2g vss
set y $gate_top

# row 3: cascodes M1C, M2C, M2C, M1C, each half between dummies
set y [channel c3sd [expr {$y + 0.6}] {x1 n2 x2 n1 vss}]
set cy [expr {$y + 1.0 + 5.63}]
set gate_top [channel c3g [expr {$cy + 5.63}] {nclamp}]
set x [expr {$pair_cx - 2 * $cascode_w}]
foreach {source drain} {x1 n2 x2 n1 x2 n1 x1 n2} {
    mos nfet_01v8_lvt 10 0.5 [expr {$x + $cascode_w / 2}] $cy \
        [list $source $source $drain $source $source] [list $source nclamp nclamp $source] c3sd c3g vss
    set x [expr {$x + $cascode_w}]
}
set y $gate_top

# row 4: mirror load M3 M4 M4 M3 between dummies, then M6
# Fingers of 8 um keep the model bin of the schematic's 16 um. Single-finger ABBA
# ends on n2 stripes, so the dummies sit on n2 and share the row's gate net.
set y [channel c4sd [expr {$y + 0.6}] {vdd n2 n1 out}]
set cy [expr {$y + 1.0 + 4.655}]
set gate_top [channel c4g [expr {$cy + 4.655}] {n2 n1}]
set x 1.0
set w [mos_width 4 6]
mos pfet_01v8_lvt 8 4 [expr {$x + $w / 2}] $cy {n2 n2 vdd n1 vdd n2 n2} [lrepeat 6 n2] c4sd c4g vdd
set x [expr {$x + $w + 2}]
set stripes {}
for {set k 0} {$k <= 32} {incr k} { lappend stripes [expr {$k % 2 ? "out" : "vdd"}] }
set w [mos_width 1 32]
mos pfet_01v8_lvt 4 1 [expr {$x + $w / 2}] $cy $stripes [lrepeat 32 n1] c4sd c4g vdd
set y $gate_top

# row 5: bias units M10, M20, M21, M11 and cascodes M12, M13
set y [channel c5sd [expr {$y + 0.6}] {vdd u0 u1 nclamp nbias}]
set cy [expr {$y + 1.0 + 2.655}]
set gate_top [channel c5g [expr {$cy + 2.655}] {pbias pcas}]
set x 1.0
set w [mos_width 4 4]
mos pfet_01v8 4 4 [expr {$x + $w / 2}] $cy {u0 vdd nclamp vdd u1} [lrepeat 4 pbias] c5sd c5g vdd
set x [expr {$x + $w + 2}]
set w [mos_width 1 2]
mos pfet_01v8_lvt 4 1 [expr {$x + $w / 2}] $cy {u0 nbias u1} {pcas pcas} c5sd c5g vdd
set y $gate_top

# trunks between the rows and the capacitors
set band 74.0
set trunks {vss vdd out sum n1 ncomp nbias tail nclamp clamp_ref x1 x2 n2}
set trunk_x [dict create]
set index 0
foreach net $trunks {
    dict set trunk_x $net [expr {$band + $index * 1.6}]
    incr index
}
set jumps [dict create]

# capacitor terminals reach their trunks on met5
proc jump {x y net} {
    global trunk_x jumps
    set xt [dict get $trunk_x $net]
    via 4 $x $y 0.59
    via 4 $xt $y 0.59
    rect metal5 [expr {$xt - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    dict lappend jumps $net $y
}

# The generator stops at 30 um a side, so Cc and Cf are four equal units in parallel.
# Straps join the top plates above the array and the bottom plates below it.
proc mim_array {cx cy side top_net bottom_net} {
    set half [expr {$side + 1.6}]
    place cap_mim_m3_1 $cx $cy [list w $side l $side nx 2 ny 2]
    set left_col [expr {$cx - $side / 2.0 - 2.26}]
    set right_col [expr {$cx + $side / 2.0 + 0.8}]
    set left_strip [expr {$cx - 0.86}]
    set right_strip [expr {$cx + $side + 2.2}]
    foreach col [list $left_col $right_col] {
        rect metal4 [expr {$col - 0.5}] [expr {$cy + $half}] [expr {$col + 0.5}] [expr {$cy + $half + 1.0}]
    }
    rect metal4 [expr {$left_col - 0.6}] [expr {$cy + $half + 1.0}] [expr {$right_col + 0.5}] [expr {$cy + $half + 2.2}]
    foreach strip [list $left_strip $right_strip] {
        rect metal4 [expr {$strip - 0.26}] [expr {$cy - $half - 1.0}] [expr {$strip + 0.26}] [expr {$cy - $half}]
    }
    rect metal4 [expr {$left_strip - 0.6}] [expr {$cy - $half - 2.2}] [expr {$right_strip + 0.26}] [expr {$cy - $half - 1.0}]
    jump $left_col [expr {$cy + $half + 1.6}] $top_net
    jump $left_strip [expr {$cy - $half - 1.6}] $bottom_net
    return [expr {$cy + $half}]
}

# clamp reference ladder beside the trunks, its channel level with the Rf row
set rr_l 96
set rr [res_geometry 0p69 $rr_l 5 0 0]
set rr_cx [expr {$band + [llength $trunks] * 1.6 + 2.0 + [dict get $rr hx]}]
set y [channel rrsd [expr {$rf_cy - [dict get $rf hy] + 1.0}] {clamp_ref vss}]
set rr_cy [expr {$y + 1.0 + [dict get $rr hy]}]
set rr [res_geometry 0p69 $rr_l 5 $rr_cx $rr_cy]
place res_high_po_0p69 $rr_cx $rr_cy [list l $rr_l nx 5 viagl 100 viagr 100]
bridge $rr 0 1 1
bridge $rr 1 2 -1
bridge $rr 2 3 1
bridge $rr 3 4 -1
bridge $rr 4 ring 1
pad_strap $rr 0 -1 rrsd clamp_ref
ring_strap $rr rrsd vss

# capacitors: Cc, Cf, then the clamp gate cap, bottom plates on out and vss
set left [expr {$rr_cx + [dict get $rr hx] + 2.5}]
set base [expr {$rf_cy - [dict get $rf hy]}]
set top [mim_array [expr {$left + 27.46}] [expr {$base + 2.2 + 26.6}] 25 ncomp out]
set top [mim_array [expr {$left + 18.21}] [expr {$top + 7.0 + 17.35}] 15.75 sum out]
set c3x [expr {$left + 8.93}]
set c3y [expr {$top + 14.0}]
place cap_mim_m3_1 $c3x $c3y {w 16 l 16 nx 1 ny 1}
rect metal4 [expr {$c3x - 1.6}] [expr {$c3y + 7.6}] [expr {$c3x + 0.0}] [expr {$c3y + 9.2}]
jump [expr {$c3x - 0.8}] [expr {$c3y + 8.4}] nclamp
rect metal4 [expr {$c3x + 7.9}] [expr {$c3y - 9.5}] [expr {$c3x + 9.1}] [expr {$c3y - 8.0}]
jump [expr {$c3x + 8.5}] [expr {$c3y - 8.75}] vss

# trunks, then every track out to its trunk
set spans [dict create]
dict for {key xs} $taps {
    dict lappend spans [lindex $key 1] [lindex $key 0]
}
dict for {net names} $spans {
    if {[llength [lsort -unique $names]] > 1 && $net ni $trunks} { error "$net needs a trunk" }
}
foreach net $trunks {
    set x [dict get $trunk_x $net]
    set ys [expr {[dict exists $jumps $net] ? [dict get $jumps $net] : {}}]
    foreach name [lsort -unique [dict get $spans $net]] {
        set yt [track_y $name $net]
        lappend ys $yt
        via 3 $x $yt
        tap $name $net $x
    }
    rect metal4 [expr {$x - 0.4}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
dict for {key xs} $taps {
    lassign $key name net
    set yt [track_y $name $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yt - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yt + 0.2}]
}

# ports on their tracks
foreach {net name} {vdd c4sd vss c1sd vsum c2g sum c2g out c4sd pbias c5g pcas c5g} {
    set xs [dict get $taps [list $name $net]]
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set yt [track_y $name $net]
    box [grid $x]um [grid $yt]um [grid $x]um [grid $yt]um
    label $net FreeSans 0.3 0 0 0 c metal3
}

# relative to build/layout/buffer, the folder the script runs in
gds write ../../layout/buffer.gds
quit -noprompt
