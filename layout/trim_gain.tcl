load trim_gain

proc um {value} { return [format "%.3fum" [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc mark {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3 0 0 0 c $layer
}

# offsets follow the kit generator, which puts the gate bars w/2 + 0.32 (pfet) or w/2 + 0.275 (nfet)
# from a device's centre, the ring w/2 + 0.83 or w/2 + 0.785, and the ring sides nf (l + 0.29) / 2 + 0.575

# channel tracks, the pg gate bar and the supply lines on ring metal
array set track {
    vdd 1.83 vddlow -1.83 pg -1.32
    t0 -2.4 t1 -3.0 t2 -3.6 t3 -4.2 aref -4.8 nin -5.4 vss -6.0
    bb0 -8.7 bb1 -9.35 bb2 -10.0 bb3 -10.65 bn0 -11.3 bn1 -11.95 bn2 -12.6 bn3 -13.25
}
set channels {t0 t1 t2 t3 aref nin vss bn0 bn1 bn2 bn3 bb0 bb1 bb2 bb3}
set upper {bn0 bn1 bn2 bn3 bb0 bb1 bb2 bb3}
foreach net $channels { set reach($net) {} }

# via on the terminal, second metal to the track, via on the track
# the code nets run on third metal over the inverters
proc stub {x y net} {
    global track reach upper
    set end $track($net)
    via $x $y
    if {$net in $upper} { via2 $x $end } else { via $x $end }
    rect m2 [expr {$x - 0.13}] [expr {min($y, $end)}] [expr {$x + 0.13}] [expr {max($y, $end)}]
    if {[info exists reach($net)]} { lappend reach($net) $x }
}

# a gate bar joining fingers first to last of a row
proc bar {x0 pitch l first last y} {
    set left [expr {$x0 + ($first - 1) * $pitch - $l / 2 + 0.02}]
    set right [expr {$x0 + ($last - 1) * $pitch + $l / 2 - 0.02}]
    rect m1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
}

# step diode bank and binary sources, shared drains in pairs
# order per pair: t3 pg t2 t3 pg t1 pg t3 t2 pg t3, then the lsb source
# the left dummy is tied to vdd. The right one is tied to t0 except for its body, because 23 units
# leave one drain unpaired
set p8 8.29
set bank [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 8 nf 25 guard 1 viagt 100 viagb 100]
place $bank 0 0
set pairs {t3 pg t2 t3 pg t1 pg t3 t2 pg t3}
for {set j 0} {$j <= 25} {incr j} {
    set x [expr {($j - 12.5) * $p8}]
    if {$j >= 24} {
        stub $x 0 t0
    } elseif {$j % 2 == 1 || $j == 0} {
        stub $x 0 vdd
    } else {
        stub $x 0 [lindex $pairs [expr {$j / 2 - 1}]]
    }
}
bar [expr {-12 * $p8}] $p8 8 2 24 -1.32
rect m1 [expr {-12 * $p8 - 3.98}] 1.205 [expr {-12 * $p8 + 3.98}] 1.945
stub [expr {12 * $p8}] -1.32 t0

# nmos diode units with the aref and pg copies at the ends, their dummies tied to the copies' drains
# its stripes sit under the bank's finger centres to keep the stubs of the two rows apart
set xn [expr {-6 * $p8}]
set yn -7.285
set nrow [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 8 nf 8 guard 1 viagt 100]
place $nrow $xn $yn
set stripes {aref aref vss nin vss nin vss pg pg}
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {$xn + ($i - 4) * $p8}]
    set net [lindex $stripes $i]
    if {$net eq "nin"} {
        via $x $yn
        via $x [expr {$yn + 0.775}]
        rect m2 [expr {$x - 0.13}] $yn [expr {$x + 0.13}] [expr {$yn + 0.775}]
    } else {
        stub $x $yn $net
    }
}
bar [expr {$xn - 3.5 * $p8}] $p8 8 2 7 [expr {$yn + 0.775}]
stub [expr {$xn - 0.5 * $p8}] [expr {$yn + 0.775}] nin
stub [expr {$xn - 3.5 * $p8}] [expr {$yn + 0.775}] aref
stub [expr {$xn + 3.5 * $p8 + 1.5}] [expr {$yn + 0.775}] pg

# mirror unit and lvt cascode
set ym -9.3
set mirror [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 4 nf 1 guard 1 viagl 100]
set cascode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 guard 1 viagr 100]
place $mirror 5.0 $ym
place $cascode 9.41 $ym
rect m1 2.28 [expr {$ym - 0.13}] 2.855 [expr {$ym + 0.13}]
rect m1 7.145 [expr {$ym - 0.13}] 8.765 [expr {$ym + 0.13}]
stub 2.28 [expr {$ym + 2.4}] vddlow
stub 10.63 [expr {$ym + 2.4}] vddlow
stub 10.055 $ym nin
rect m1 4.0 [expr {$ym - 2.435}] 6.0 [expr {$ym - 2.205}]
rect m1 9.0 [expr {$ym - 2.435}] 9.82 [expr {$ym - 2.205}]
mark pbias m1 5.0 [expr {$ym - 2.32}]
mark pcas m1 9.41 [expr {$ym - 2.32}]

# steering switches, each step's pair sharing its tail node
set xs 16.0
set ys -7.35
set switches [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 nf 8 guard 1 viagb 100]
place $switches $xs $ys
set stripes {aref t0 vss t1 aref t2 vss t3 aref}
for {set i 0} {$i <= 8} {incr i} {
    stub [expr {$xs + ($i - 4) * 0.64}] $ys [lindex $stripes $i]
}
set gates {bn0 bb0 bb1 bn1 bn2 bb2 bb3 bn3}
for {set k 1} {$k <= 8} {incr k} {
    set x [expr {$xs + ($k - 4.5) * 0.64}]
    stub $x [expr {$ys - 0.82}] [lindex $gates [expr {$k - 1}]]
    # unused top pads are widened to meet the metal1 minimum area
    rect m1 [expr {$x - 0.155}] [expr {$ys + 0.705}] [expr {$x + 0.155}] [expr {$ys + 0.975}]
}
stub 19.0 [expr {$ys - 1.33}] vddlow

# code inverters, one column pair per bit
set yp -6.6
set yq -9.7
set ymid -8.28
set invp [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1 viagl 100]
set invn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 viagl 100]
for {set k 0} {$k < 4} {incr k} {
    set xa [expr {22.5 + 4.1 * $k}]
    set xb [expr {$xa + 2.05}]
    foreach x [list $xa $xb] {
        place $invp $x $yp
        place $invn $x $yq
        rect m1 [expr {$x - 0.79}] [expr {$yp - 0.13}] [expr {$x - 0.22}] [expr {$yp + 0.13}]
        rect m1 [expr {$x - 0.79}] [expr {$yq - 0.13}] [expr {$x - 0.22}] [expr {$yq + 0.13}]
        rect m1 [expr {$x - 0.875}] [expr {$yp + 1.0}] [expr {$x - 0.705}] -4.85
        rect m1 [expr {$x - 0.875}] -11.15 [expr {$x - 0.705}] [expr {$yq - 0.8}]
        rect m1 [expr {$x - 0.145}] [expr {$yq + 0.485}] [expr {$x + 0.145}] [expr {$yp - 0.74}]
        # unused pads
        rect m1 [expr {$x - 0.145}] [expr {$yp + 0.625}] [expr {$x + 0.145}] [expr {$yp + 0.915}]
        rect m1 [expr {$x - 0.145}] [expr {$yq - 0.66}] [expr {$x + 0.145}] [expr {$yq - 0.37}]
    }
    mark b$k m1 $xa $ymid
    foreach x [list [expr {$xa + 0.22}] [expr {$xb + 0.22}]] net [list bn$k bb$k] {
        via $x $yp
        rect m2 [expr {$x - 0.13}] $yq [expr {$x + 0.13}] $yp
        stub $x $yq $net
    }
    via [expr {$xa + 1.1}] $ymid
    rect m2 [expr {$xa + 0.22}] [expr {$ymid - 0.13}] [expr {$xa + 1.1}] [expr {$ymid + 0.13}]
    rect m1 [expr {$xa + 1.1}] [expr {$ymid - 0.15}] [expr {$xb + 0.145}] [expr {$ymid + 0.15}]
}

# inverter rails
rect m1 21.3 -5.15 37.9 -4.85
rect m1 20.3 -11.45 37.9 -11.15
stub 21.5 -5.0 vddlow
stub 20.5 -11.3 vss

# channel tracks, each as long as its stubs reach
foreach net $channels {
    set positions [lsort -real $reach($net)]
    set y $track($net)
    set layer [expr {$net in $upper ? "m3" : "m1"}]
    rect $layer [expr {[lindex $positions 0] - 0.3}] [expr {$y - 0.165}] [expr {[lindex $positions end] + 0.3}] [expr {$y + 0.165}]
}

# ports
rect m1 -100.0 1.715 100.0 1.945
mark vdd m1 0.0 1.83
mark vss m1 -40.0 -6.0
mark aref m1 -60.0 -4.8

select top cell
gds write ../trim_gain.gds
quit -noprompt
