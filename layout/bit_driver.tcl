drc off
load bit_driver
source [file join [file dirname [info script]] draw.tcl]

# one finger with its gate contact towards the other row: pfet gates contact
# below, nfet gates above; offsets from the cell origin as the generator draws them
proc finger {device w l x y} {
    if {[string match p* $device]} {
        set contacts {topc 0}
        set centre [expr {$y + 0.18}]
        set pad [expr {$y - $w / 2.0 - 0.14}]
        set ring [expr {$w / 2.0 + 0.655}]
    } else {
        set contacts {botc 0}
        set centre [expr {$y - 0.155}]
        set pad [expr {$y + $w / 2.0 + 0.12}]
        set ring [expr {$w / 2.0 + 0.63}]
    }
    place $device $x $y [list w $w l $l nf 1 {*}$contacts]
    set half [expr {($l + 0.29) / 2.0}]
    return [dict create x $x centre $centre pad $pad source [expr {$x - $half}] \
        drain [expr {$x + $half}] side [expr {$half + 0.57}] ring $ring]
}

proc source_tie {d} {
    dict with d {
        rect locali [expr {$x - $side}] [expr {$centre - 0.1}] $source [expr {$centre + 0.1}]
    }
}

# a stack of vias from met1 up to a met3 track
proc drop {x y track} {
    via 1 $x $y
    rect metal2 [expr {$x - 0.14}] [expr {min($y, $track) - 0.14}] [expr {$x + 0.14}] [expr {max($y, $track) + 0.14}]
    via 2 $x $track
}

# tracks shared with a row of dac_unit cells
set track_vss 0.8
set track_on 5.2
set track_vdd 4.2
set track_off 6.8
set height 10.3

# columns: input inverter, on driver, second inverter, off driver
set yn 1.2
set yp 4.855
set gap 0.6
set columns {
    {pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15 d db}
    {pfet_01v8 2 0.15 nfet_01v8 0.42 1 db on}
    {pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15 db dp}
    {pfet_01v8 2 0.15 nfet_01v8 0.42 1 dp off}
}
set left 0
set placed {}
foreach column $columns {
    lassign $column ptype pw pl ntype nw nl input output
    set half [expr {max($pl, $nl) / 2.0 + 0.145 + 0.57}]
    set x [expr {$left + $half}]
    set up [finger $ptype $pw $pl $x $yp]
    set down [finger $ntype $nw $nl $x $yn]
    source_tie $up
    source_tie $down

    # gate line between the two contacts
    rect metal1 [expr {$x - 0.145}] [dict get $down pad] [expr {$x + 0.145}] [dict get $up pad]

    # output: drain to drain on met2, jogging where the drains differ
    set xp [dict get $up drain]
    set xn [dict get $down drain]
    set yjog 3.0
    via 1 $xp [dict get $up centre]
    via 1 $xn [dict get $down centre]
    rect metal2 [expr {$xp - 0.14}] [expr {$yjog - 0.14}] [expr {$xp + 0.14}] [dict get $up centre]
    rect metal2 [expr {min($xp, $xn) - 0.14}] [expr {$yjog - 0.14}] [expr {max($xp, $xn) + 0.14}] [expr {$yjog + 0.14}]
    rect metal2 [expr {$xn - 0.14}] [dict get $down centre] [expr {$xn + 0.14}] [expr {$yjog + 0.14}]
    lappend placed [dict create x $x up $up down $down output $output \
        left $left right [expr {$x + $half}]]
    set left [expr {$x + $half + $gap}]
}
set width [expr {$left - $gap}]

# wells, and li across the gaps between rings so that every ring meets its supply
rect nwell -0.2 [expr {$yp - 1.655 - 0.265}] [expr {$width + 0.2}] [expr {$yp + 1.655 + 0.265}]
foreach a [lrange $placed 0 end-1] b [lrange $placed 1 end] {
    foreach row {up down} y [list $yp $yn] {
        set da [dict get $a $row]
        set db [dict get $b $row]
        set x1 [expr {[dict get $da x] + [dict get $da side]}]
        set x2 [expr {[dict get $db x] - [dict get $db side]}]
        rect locali [expr {$x1 - 0.085}] [expr {$y - 0.1}] [expr {$x2 + 0.085}] [expr {$y + 0.1}]
    }
}

# db and dp run on met1 to the gate lines they drive, from a met2 jog off each output
set level 2.6
foreach {from to} {0 2 2 3} {
    set a [lindex $placed $from]
    set b [lindex $placed $to]
    set xo [dict get [dict get $a up] drain]
    set xv [expr {$xo + 0.5}]
    rect metal2 [expr {$xo - 0.14}] [expr {$level - 0.14}] [expr {$xv + 0.14}] [expr {$level + 0.14}]
    via 1 $xv $level
    rect metal1 [expr {$xv - 0.13}] [expr {$level - 0.115}] [expr {[dict get $b x] + 0.145}] [expr {$level + 0.115}]
}

# outputs and supplies to the tracks
set on [lindex $placed 1]
set off [lindex $placed 3]
set xon [dict get [dict get $on up] drain]
rect metal2 [expr {$xon - 0.14}] $yjog [expr {$xon + 0.14}] [expr {$track_on + 0.14}]
via 2 $xon $track_on
set xoff [dict get [dict get $off up] drain]
rect metal2 [expr {$xoff - 0.14}] [dict get [dict get $off up] centre] [expr {$xoff + 0.14}] $track_off
via 2 $xoff $track_off
foreach {y track} [list $yp $track_vdd $yn $track_vss] {
    rect viali -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
    rect metal1 -0.145 [expr {$y - 0.2}] 0.145 [expr {$y + 0.2}]
    drop 0 $y $track
}
foreach y [list $track_vss $track_on $track_vdd $track_off] {
    rect metal3 -0.15 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# ports
foreach {net layer x y} [list vss metal3 [expr {$width / 2}] $track_vss on metal3 [expr {$width / 2}] $track_on \
        vdd metal3 [expr {$width / 2}] $track_vdd off metal3 [expr {$width / 2}] $track_off \
        d metal1 [dict get [lindex $placed 0] x] [expr {$level + 0.3}]] {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net FreeSans 0.3 0 0 0 c $layer
}

select top cell
gds write ../bit_driver.gds
quit -noprompt
