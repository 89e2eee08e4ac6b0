drc off
load dac_unit
source [file join [file dirname [info script]] draw.tcl]

proc device {w l nf x y} { place nfet_01v8 $x $y [list w $w l $l nf $nf botc 0] }

proc track {net y} {
    global tracks
    dict set tracks $net $y
}

proc stub {x y net} {
    global tracks
    set yt [dict get $tracks $net]
    via 1 $x $y
    rect metal2 [expr {$x - 0.14}] [expr {min($y, $yt) - 0.14}] [expr {$x + 0.14}] [expr {max($y, $yt) + 0.14}]
    via 2 $x $yt
}

proc link {x1 y1 x2 y2} {
    via 1 $x1 $y1
    via 1 $x2 $y2
    rect metal2 [expr {$x1 - 0.14}] [expr {min($y1, $y2) - 0.14}] [expr {$x1 + 0.14}] [expr {max($y1, $y2) + 0.14}]
    rect metal2 [expr {min($x1, $x2) - 0.14}] [expr {$y2 - 0.14}] [expr {max($x1, $x2) + 0.14}] [expr {$y2 + 0.14}]
}

# The cell tiles at 21.43 um by 10.3 um. The sink rings' sides lie on the cell's
# left and right edges and are shared with the neighbours, and every net runs on a
# met3 track from edge to edge.
set width 21.43
set tracks [dict create]
foreach {net y} {vss 0.8 ng 1.7 ncas 3.4 vdd 4.2 on 5.2 off 6.8 sum 9.2} { track $net $y }

# The switch lines swing the whole supply on every code change, and a sink
# moves by about a percent for a millivolt on ng, so on and off run above the
# sink gates and each has a supply track on both sides. sum sits at the
# top with wide gaps, since its capacitance costs the buffer phase margin.
set shields {2.6 6.0 7.6}

# sink halves, XM1B below XM1, sharing the ring between them
set xs [expr {$width / 2.0}]
set y1b 1.2
set y1 3.46
device 1 20 1 $xs $y1b
device 1 20 1 $xs $y1
set left [expr {$xs - 10.145}]
set right [expr {$xs + 10.145}]
rect locali -0.085 [expr {$y1b - 0.255}] $left [expr {$y1b - 0.055}]
link $right [expr {$y1b - 0.155}] $right [expr {$y1 - 0.155}]
via 1 10.7 [expr {$y1b + 0.62}]
stub 10.7 [expr {$y1 + 0.62}] ng
rect metal2 10.56 [expr {$y1b + 0.48}] 10.84 [expr {$y1 + 0.62}]

# cascode XM2 and the switch pair XM3 (on, to sum) and XM4 (off, to vdd) on a
# shared tail stripe
set yt 6.1
set xc 2.0
set xp 4.8
device 0.5 1 1 $xc [expr {$yt + 0.155}]
device 0.42 0.15 2 $xp $yt
link [expr {$xc - 0.645}] $yt $left [expr {$y1 - 0.155}]
via 1 [expr {$xc + 0.645}] $yt
via 1 $xp $yt
rect metal2 [expr {$xc + 0.505}] [expr {$yt - 0.14}] [expr {$xp + 0.14}] [expr {$yt + 0.14}]
stub $xc [expr {$yt + 0.525}] ncas

# the pair's terminals leave on met1 over its ring, on and vdd below, sum and off
# above; on stops at its track, away from the sink gates' contacts
rect metal1 [expr {$xp - 0.385}] [expr {$yt - 1.04}] [expr {$xp - 0.095}] [expr {$yt - 0.37}]
rect metal1 [expr {$xp + 0.365}] [expr {$yt - 1.645}] [expr {$xp + 0.595}] [expr {$yt + 0.21}]
rect metal1 [expr {$xp - 0.595}] [expr {$yt - 0.21}] [expr {$xp - 0.365}] [expr {$yt + 1.645}]
rect metal1 [expr {$xp + 0.095}] [expr {$yt + 0.37}] [expr {$xp + 0.385}] [expr {$yt + 1.645}]
stub [expr {$xp - 0.24}] [expr {$yt - 0.9}] on
stub [expr {$xp + 0.48}] [expr {$yt - 1.5}] vdd
stub [expr {$xp - 0.48}] [expr {$yt + 1.5}] sum
stub [expr {$xp + 0.24}] [expr {$yt + 1.5}] off

# the small rings reach the sink ring on li, and the sink ring reaches vss
set ring_top [expr {$y1 + 1.13}]
rect locali 1.0 $ring_top 1.3 [expr {$yt + 0.155 - 0.88}]
rect locali [expr {$xp + 0.75}] $ring_top [expr {$xp + 0.95}] [expr {$yt - 0.995}]
set ring_bottom [expr {$y1b - 1.13}]
rect viali 14.915 [expr {$ring_bottom - 0.085}] 15.085 [expr {$ring_bottom + 0.085}]
rect metal1 14.75 [expr {$ring_bottom - 0.145}] 15.25 [expr {$ring_bottom + 0.145}]
stub 15.0 $ring_bottom vss

# shields on a vss strap that rises from the vss track
rect metal2 14.86 0.66 15.14 [expr {[lindex $shields end] + 0.14}]
foreach y $shields {
    via 2 15.0 $y
    rect metal3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# tracks through the cell, and their ports
dict for {net y} $tracks {
    rect metal3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    box [grid 18.0]um [grid $y]um [grid 18.0]um [grid $y]um
    label $net FreeSans 0.3 0 0 0 c metal3
}

select top cell
gds write ../dac_unit.gds
quit -noprompt
