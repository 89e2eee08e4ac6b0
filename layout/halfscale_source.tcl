drc off
load halfscale_source
source [file join [file dirname [info script]] draw.tcl]

proc leg {device w l x y {extra {}}} {
    place $device $x $y [list w $w l $l nf 1 {*}$extra]
    set half [expr {($l + 0.29) / 2.0}]
    return [dict create x $x y $y left [expr {$x - $half}] right [expr {$x + $half}] \
        gate [expr {$y + $w / 2.0 + 0.32}] ring [expr {$y + $w / 2.0 + 0.83}] \
        side [expr {$half + 0.57}]]
}

# li from a stripe to the ring side beside it
proc to_ring {d stripe} {
    dict with d {
        if {$stripe eq "left"} {
            rect locali [expr {$x - $side}] [expr {$y - 0.1}] $left [expr {$y + 0.1}]
        } else {
            rect locali $right [expr {$y - 0.1}] [expr {$x + $side}] [expr {$y + 0.1}]
        }
    }
}

proc dummy_leg {d} {
    to_ring $d left
    to_ring $d right
    dict with d { rect locali [expr {$x - 0.1}] $gate [expr {$x + 0.1}] $ring }
}

# row of columns: a copy above its cascode, the fractional copy beside the
# middle and a dummy copy at each end
set pitch_leg 5.43
set count 12
set fraction 6
set ring_low -2.83
set yc [expr {$ring_low - 2.83}]
set ysum [expr {$yc - 3.9}]
set width [expr {$count * $pitch_leg}]

set copies {}
set cascodes {}
for {set slot 0} {$slot < $count} {incr slot} {
    set x [expr {($slot + 0.5) * $pitch_leg}]
    if {$slot == 0 || $slot == $count - 1} {
        dummy_leg [leg pfet_01v8 4 4 $x 0]
        continue
    }

    # The fractional copy is aligned at the top, so that its gate pad meets the gate line.
    # Its ring sides lie on its neighbours' and carry no contacts, which would
    # fall out of step with theirs.
    if {$slot == $fraction} {
        set copy [leg pfet_01v8 2.51 4 $x [expr {(4 - 2.51) / 2.0}] {glc 0 grc 0}]
    } else {
        set copy [leg pfet_01v8 4 4 $x 0]
    }
    set cascode [leg pfet_01v8_lvt 4 1 $x $yc]
    lappend copies $copy
    lappend cascodes $cascode
    to_ring $copy left

    # copy drain down to the cascode source on met2
    set xd [dict get $copy right]
    set xs [dict get $cascode left]
    via 1 $xd [dict get $copy y]
    via 1 $xs $yc
    rect metal2 [expr {$xd - 0.14}] [expr {$ring_low - 0.14}] [expr {$xd + 0.14}] [dict get $copy y]
    rect metal2 [expr {$xs - 0.14}] [expr {$ring_low - 0.14}] [expr {$xd + 0.14}] [expr {$ring_low + 0.14}]
    rect metal2 [expr {$xs - 0.14}] $yc [expr {$xs + 0.14}] [expr {$ring_low + 0.14}]

    # cascode drain to the sum rail
    set xo [dict get $cascode right]
    via 1 $xo $yc
    rect metal2 [expr {$xo - 0.14}] [expr {$ysum - 0.14}] [expr {$xo + 0.14}] $yc
    via 2 $xo $ysum
}

# gate lines, supply ring and sum rail
set first [lindex $copies 0]
set last [lindex $copies end]
set gate [dict get $first gate]
rect metal1 [expr {[dict get $first left] - 0.115}] [expr {$gate - 0.115}] \
    [expr {[dict get $last right] + 0.115}] [expr {$gate + 0.115}]
set first [lindex $cascodes 0]
set last [lindex $cascodes end]
set gate [dict get $first gate]
rect metal1 [expr {[dict get $first left] - 0.115}] [expr {$gate - 0.115}] \
    [expr {[dict get $last right] + 0.115}] [expr {$gate + 0.115}]
set ring [dict get [lindex $copies 0] ring]
rect viali 0.3 [expr {$ring - 0.085}] [expr {$width - 0.3}] [expr {$ring + 0.085}]
rect metal1 0.2 [expr {$ring - 0.115}] [expr {$width - 0.2}] [expr {$ring + 0.115}]
rect metal3 0.3 [expr {$ysum - 0.3}] [expr {$width - 0.3}] [expr {$ysum + 0.3}]

# one well under both lines, which also fills the notch below the short copy
rect nwell -0.2 [expr {$yc - 3.03}] [expr {$width + 0.2}] [expr {$ring + 0.2}]

# substrate tie for vss below the sum rail
set ytap [expr {$ysum - 1.6}]
rect psd 0.5 [expr {$ytap - 0.25}] [expr {$width - 0.5}] [expr {$ytap + 0.25}]
rect psc 0.7 [expr {$ytap - 0.085}] [expr {$width - 0.7}] [expr {$ytap + 0.085}]
rect locali 0.6 [expr {$ytap - 0.17}] [expr {$width - 0.6}] [expr {$ytap + 0.17}]
rect viali 0.8 [expr {$ytap - 0.085}] [expr {$width - 0.8}] [expr {$ytap + 0.085}]
rect metal1 0.6 [expr {$ytap - 0.17}] [expr {$width - 0.6}] [expr {$ytap + 0.17}]

# ports
set middle [expr {$width / 2.0}]
foreach {net layer y} [list vdd metal1 $ring pbias metal1 [dict get [lindex $copies 0] gate] \
        pcas metal1 [dict get [lindex $cascodes 0] gate] sum metal3 $ysum vss metal1 $ytap] {
    box [grid $middle]um [grid $y]um [grid $middle]um [grid $y]um
    label $net FreeSans 0.3 0 0 0 c $layer
}

select top cell
gds write ../halfscale_source.gds
quit -noprompt
