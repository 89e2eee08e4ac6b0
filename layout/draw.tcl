# shared drawing procedures of the leaf layouts, sourced by each cell's script
# rows of kit fingers drop every stripe on met2 to a met3 track in a channel, and
# nets that reach several channels meet on met4 trunks

snap internal

set pitch 0.8
set channels [dict create]
set taps [dict create]
set trunks {}
set trunk_x [dict create]
set jumps [dict create]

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
    set middle [expr {$cy + $shift}]
    set bottom [expr {$middle - $w / 2.0}]
    set top [expr {$middle + $w / 2.0}]

    # Under 0.66 um a stripe has no room for a via row, so a narrow device has
    # one via at each stripe's middle and at the foot of each ring side.
    set narrow [expr {$w < 0.66}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $p}]
        if {$narrow} {
            via 1 $x $middle
            strap $x $middle $below [lindex $stripes $k]
            continue
        }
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
        rect metal2 [expr {$xs - 0.13}] [expr {$narrow ? $middle : $top - 0.3}] [expr {$xs + 0.13}] $yg
    }
    set hx [expr {$nf / 2.0 * $p + 0.57}]
    set hy [expr {$w / 2.0 + $ring}]
    foreach side {-1 1} {
        set x [expr {$cx + $side * $hx}]
        if {$narrow} {
            via 1 $x [expr {$cy - $hy + 0.43}]
            strap $x [expr {$cy - $hy + 0.43}] $below $body
            continue
        }
        box [grid [expr {$x - 0.13}]]um [grid [expr {$cy - $hy + 0.3}]]um \
            [grid [expr {$x + 0.13}]]um [grid [expr {$cy - 0.5}]]um
        sky130::via1_draw
        strap $x [expr {$cy - $hy + 0.4}] $below $body
    }
}

proc mos_width {l nf} { return [expr {2 * ($nf / 2.0 * ($l + 0.29) + 0.57)}] }

# a row of fingers placed at the cursor named by xvar, which then moves on past
# it by its width and gap
proc next_mos {xvar gap device w l cy stripes gates below above body} {
    upvar $xvar x
    set width [mos_width $l [llength $gates]]
    mos $device $w $l [expr {$x + $width / 2.0}] $cy $stripes $gates $below $above $body
    set x [expr {$x + $width + $gap}]
}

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

# met4 trunks side by side from x, 1.6 um apart
proc trunk_band {x nets} {
    global trunks trunk_x
    set trunks $nets
    set index 0
    foreach net $nets {
        dict set trunk_x $net [expr {$x + $index * 1.6}]
        incr index
    }
}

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

# one MIM unit of side by side um, its top plate and bottom plate jumped to
# their trunks from its upper left and lower right corners
proc mim {cx cy side top_net bottom_net} {
    set half [expr {$side / 2.0}]
    place cap_mim_m3_1 $cx $cy [list w $side l $side nx 1 ny 1]
    rect metal4 [expr {$cx - 1.6}] [expr {$cy + $half - 0.4}] $cx [expr {$cy + $half + 1.2}]
    jump [expr {$cx - 0.8}] [expr {$cy + $half + 0.4}] $top_net
    rect metal4 [expr {$cx + $half - 0.1}] [expr {$cy - $half - 1.5}] [expr {$cx + $half + 1.1}] [expr {$cy - $half}]
    jump [expr {$cx + $half + 0.5}] [expr {$cy - $half - 0.75}] $bottom_net
}

# trunks, then every track out to its trunk
proc draw_trunks {} {
    global taps trunks trunk_x jumps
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
}

# a port label on its net's track, centred on the track's taps
proc port {net name} {
    global taps
    set xs [dict get $taps [list $name $net]]
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set yt [track_y $name $net]
    box [grid $x]um [grid $yt]um [grid $x]um [grid $yt]um
    label $net FreeSans 0.3 0 0 0 c metal3
}
