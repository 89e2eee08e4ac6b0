drc off
load trim_offset
select top cell
edit

proc ongrid {v} { expr {round($v * 200) / 200.0} }
proc um {v} { format %.3fum [ongrid $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# kit devices, one generated cell for each size
proc device {type w l nf left y {cover 100}} {
    global made
    set key "$type $w $l $nf $cover"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf viagt $cover]
    }
    set cell $made($key)
    lassign [cellname property $cell FIXED_BBOX] x1 y1 x2 y2
    set half [expr {$x2 * 0.005}]
    set x [expr {$left + $half}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    set gate [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    if {$l < 0.2} {
        # the lower gate contact of a short gate is below the met1 minimum area
        rect metal1 [expr {$x - 0.145}] [expr {$y - $gate - 0.215}] [expr {$x + 0.145}] [expr {$y - $gate + 0.115}]
    }
    return [dict create x $x y $y l $l nf $nf half $half right [expr {$x + $half}] \
        gate [expr {$y + $gate}] ring [expr {$y + $y2 * 0.005}]]
}

proc stripe {d k} {
    dict with d { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }
}

# source stripe to the guard ring beside it
proc tie {d k} {
    set side [expr {$k == 0 ? -1 : 1}]
    dict with d {
        rect locali [stripe $d $k] [expr {$y - 0.1}] [expr {$x + $side * $half}] [expr {$y + 0.1}]
    }
}

proc dummy {d} {
    tie $d 0
    tie $d [dict get $d nf]
    dict with d { rect locali [expr {$x - 0.1}] $gate [expr {$x + 0.1}] $ring }
}

proc diode {d} {
    set s [stripe $d [dict get $d nf]]
    rect metal1 [expr {$s - 0.115}] [dict get $d y] [expr {$s + 0.115}] [dict get $d gate]
}

proc gateline {first last} {
    rect metal1 [expr {[stripe $first 0] - 0.115}] [expr {[dict get $first gate] - 0.115}] \
        [expr {[stripe $last [dict get $last nf]] + 0.115}] [expr {[dict get $first gate] + 0.115}]
}

proc ringline {first last} {
    rect metal1 [expr {[dict get $first x] - [dict get $first half] - 0.085}] \
        [expr {[dict get $first ring] - 0.115}] \
        [expr {[dict get $last right] + 0.085}] [expr {[dict get $last ring] + 0.115}]
}

proc bridge {x1 x2 y} { rect metal1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] }

proc pin {net channel x y} {
    global pins
    lappend pins [list $net $channel $x $y]
}

proc sd {d k net channel} { pin $net $channel [stripe $d $k] [dict get $d y] }
# a gate via sits 0.05 um above its contact, so that on a 0.15 um gate its met2
# stays clear of the drain via
proc gatepin {d net channel {x ""}} {
    if {$x eq ""} { set x [dict get $d x] }
    pin $net $channel $x [expr {[dict get $d gate] + 0.05}]
}
# a source stripe between fingers reaches the ring above it on met2
proc ringtie {d k} {
    set x [stripe $d $k]
    set y [dict get $d y]
    set ring [dict get $d ring]
    via 1 $x $y
    via 1 $x $ring
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$ring + 0.19}]
}

proc ringpin {d net channel} {
    pin $net $channel [expr {[dict get $d x] - [dict get $d half] + 0.3}] [dict get $d ring]
}

set pins {}

# source array: 17 bank diodes (D) and the sources of b0 to b3 (A B C E),
# point-symmetric about the array centre except for the single b0 source
set pitch 9.43
set rowgap 3.66
set drains {A net2 B net3 C net4 E s3}
set patterns {DEDCDEDD CDAEBDDE EDDBEDDC DDEDCDED}
foreach pattern $patterns row {0 1 2 3} {
    set y [expr {-$row * $rowgap}]
    set cells {}
    for {set col 0} {$col < 10} {incr col} {
        lappend cells [device pfet_01v8 2 8 1 [expr {$col * $pitch}] $y]
    }
    dummy [lindex $cells 0]
    dummy [lindex $cells end]
    foreach kind [split $pattern ""] d [lrange $cells 1 8] {
        tie $d 0
        if {$kind eq "D"} {
            diode $d
        } else {
            sd $d 1 [dict get $drains $kind] array$row
        }
    }
    gateline [lindex $cells 1] [lindex $cells 8]
    pin ptrim array$row [expr {5 * $pitch}] [expr {[dict get [lindex $cells 1] gate] + 0.05}]
    ringline [lindex $cells 0] [lindex $cells end]
    if {$row == 0} { ringpin [lindex $cells 0] vdd top }
}

# mirror unit and cascodes
set yc -17.78
set mu [device pfet_01v8 4 4 1 0 $yc]
set muc [device pfet_01v8_lvt 4 1 1 [dict get $mu right] $yc]
set left [dict get $muc right]
set cascodes {}
foreach nf {1 2 4 8} {
    set d [device pfet_01v8_lvt 2 1 $nf $left $yc]
    lappend cascodes $d
    set left [dict get $d right]
}
tie $mu 0
bridge [stripe $mu 1] [stripe $muc 0] $yc
sd $muc 1 nt cascode
gatepin $mu pbias top_cascode
gatepin $muc pcas top_cascode
ringline $mu $muc
ringline [lindex $cascodes 0] [lindex $cascodes end]
ringpin $mu vdd top_cascode
gateline [lindex $cascodes 0] [lindex $cascodes end]
gatepin [lindex $cascodes 0] pcas top_cascode
foreach d $cascodes source {net2 net3 net4 s3} drain {y0 y1 y2 y3} {
    for {set k 0} {$k <= [dict get $d nf]} {incr k} {
        sd $d $k [expr {$k % 2 ? $source : $drain}] cascode
    }
}

# nmos diodes and copies, beside the cascodes
set left [expr {$left + 1.5}]
set cells {}
for {set col 0} {$col < 7} {incr col} {
    lappend cells [device nfet_01v8 2 8 1 [expr {$left + $col * $pitch}] $yc]
}
dummy [lindex $cells 0]
dummy [lindex $cells end]
foreach kind {D O D O D} d [lrange $cells 1 5] {
    tie $d 0
    if {$kind eq "D"} { diode $d } else { sd $d 1 ptrim cascode }
}
gateline [lindex $cells 1] [lindex $cells 5]
pin nt cascode [expr {$left + 3 * $pitch}] [expr {[dict get [lindex $cells 1] gate] + 0.05}]
ringline [lindex $cells 0] [lindex $cells end]
ringpin [lindex $cells 0] vss cascode

# code inverters and steering switches, one slice for each bit with its own
# trunks; bit k's switch pair has 2^k fingers, one for each source of the bit
set yp [expr {$yc - 10.75}]
set yn [expr {$yp - 3.5}]
set base 0
set first {}
for {set bit 0} {$bit < 4} {incr bit} {
    set nf [expr {1 << $bit}]
    foreach net "b$bit bn$bit bb$bit y$bit" offset {0.9 2.0 3.2 5.6} {
        dict set trunks $net [expr {$base + $offset}]
    }
    set ip [device pfet_01v8 0.84 0.15 1 [expr {$base + 0.57}] $yp]
    set bp [device pfet_01v8 0.84 0.15 1 [expr {$base + 4.08}] $yp]
    set in [device nfet_01v8 0.42 0.15 1 $base $yn]
    set bn [device nfet_01v8 0.42 0.15 1 [dict get $in right] $yn]

    # the ring contacts of the switches stop short of their shared side, where
    # the mcon rows of two abutting four-finger rings end 0.17 um apart
    set on [device nfet_01v8 0.42 0.5 $nf [dict get $bn right] $yn 90]
    set off [device nfet_01v8 0.42 0.5 $nf [dict get $on right] $yn 90]
    if {$bit == 0} { set first [list $ip $in] }
    foreach d [list $ip $bp $in $bn] { tie $d 0 }
    sd $ip 1 bn$bit inverters
    sd $bp 1 bb$bit inverters
    gatepin $ip b$bit top_inverters
    gatepin $bp bn$bit top_inverters
    sd $in 1 bn$bit switches
    sd $bn 1 bb$bit switches

    # the last stripe of the on switch is always y, next to y on the off switch
    for {set k 0} {$k <= $nf} {incr k} {
        sd $on $k [expr {($nf - $k) % 2 ? "sum" : "y$bit"}] switches
        if {$k % 2 && $k == $nf} {
            tie $off $k
        } elseif {$k % 2} {
            ringtie $off $k
        } elseif {$k > 0} {
            sd $off $k y$bit switches
        }
    }
    bridge [stripe $on $nf] [stripe $off 0] $yn

    # gate vias: the on switch's over its first finger, left of the inverter
    # above; the off switch's over its bridged stripe, away from the ring ties
    gateline $on $on
    gateline $off $off
    gatepin $in b$bit inverters
    gatepin $bn bn$bit inverters
    gatepin $on bn$bit inverters [expr {([stripe $on 0] + [stripe $on 1]) / 2.0}]
    gatepin $off bb$bit inverters [stripe $off 0]
    set base [dict get $off right]
}
ringline [lindex $first 0] $bp
ringline [lindex $first 1] $off
ringpin [lindex $first 0] vdd top_inverters
ringpin [lindex $first 1] vss inverters

# routing channels: met3 tracks over met2 stubs, met4 trunks at the left;
# the nets of the four bit slices share tracks
set channels [dict create \
    top [list 2.6 {vdd}] \
    array0 [list 0 {ptrim s3 net4}] \
    array1 [list -$rowgap {ptrim s3 net4 net3 net2}] \
    array2 [list [expr {-2 * $rowgap}] {ptrim s3 net4 net3}] \
    array3 [list [expr {-3 * $rowgap}] {ptrim s3 net4}] \
    top_cascode [list [expr {-3 * $rowgap - 2.1}] {vdd pbias pcas}] \
    cascode [list $yc {net2 y0 net3 y1 net4 y2 s3 y3 nt ptrim vss}] \
    top_inverters [list [expr {$yc - 7.7}] {vdd {b0 b1 b2 b3} {bn0 bn1 bn2 bn3}}] \
    inverters [list $yp {{bn0 bn1 bn2 bn3} {bb0 bb1 bb2 bb3} {b0 b1 b2 b3} vss}] \
    switches [list $yn {sum {bn0 bn1 bn2 bn3} {bb0 bb1 bb2 bb3} {y0 y1 y2 y3}}]]
set ports {vdd vss pbias pcas sum b0 b1 b2 b3}

proc track {channel net} {
    global channels
    lassign [dict get $channels $channel] top tracks
    foreach nets $tracks {
        if {$net in $nets} { return $top }
        set top [expr {$top - 0.7}]
    }
    error "no track for $net in $channel"
}

foreach item $pins {
    lassign $item net channel x y
    set ty [track $channel $net]
    via 1 $x $y
    rect metal2 [expr {$x - 0.14}] [expr {min($y, $ty) - 0.19}] [expr {$x + 0.14}] [expr {max($y, $ty) + 0.19}]
    via 2 $x $ty
    dict lappend spans "$channel $net" $x
    dict lappend levels $net $ty
}

set trunk -1.0
dict for {net ys} $levels {
    set ys [lsort -unique -real $ys]
    if {[llength $ys] > 1 || $net in $ports} {
        if {![dict exists $trunks $net]} {
            dict set trunks $net $trunk
            set trunk [expr {$trunk - 0.7}]
        }
        set x [dict get $trunks $net]
        set tip [expr {max([lindex $ys end], [lindex $ys 0] + 0.6)}]
        rect metal4 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$x + 0.17}] [expr {$tip + 0.2}]
        foreach y $ys { via 3 $x $y }
        if {$net in $ports} {
            set tip [expr {$tip + 0.185}]
            box values [um $x] [um $tip] [um $x] [um $tip]
            label $net FreeSans 0.3 0 0 0 c metal4
        }
    }
}

dict for {key xs} $spans {
    lassign $key channel net
    set ty [track $channel $net]
    if {[dict exists $trunks $net]} { lappend xs [dict get $trunks $net] }
    set xs [lsort -real $xs]
    set start [expr {[lindex $xs 0] - 0.25}]
    set end [expr {max([lindex $xs end] + 0.25, $start + 0.8)}]
    rect metal3 $start [expr {$ty - 0.17}] $end [expr {$ty + 0.17}]
}

select top cell
gds write [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "../../layout/trim_offset.gds"}]
quit -noprompt
