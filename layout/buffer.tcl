load buffer
source [file join [file dirname [info script]] draw.tcl]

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
next_mos x 0 nfet_01v8 4 1 $cy $left [lrepeat 15 nbias] c1sd c1g vss

# A lone finger keeps its drain at a diffusion edge, so M8 has a diffusion of its
# own with a dummy either side: one on vss, the other on nbias.
next_mos x 0 nfet_01v8 4 1 $cy {vss vss nbias nbias} {vss nbias nbias} c1sd c1g vss
next_mos x 2 nfet_01v8 4 1 $cy $right [lrepeat 16 nbias] c1sd c1g vss
next_mos x 2 nfet_01v8_lvt 4 1 $cy {nclamp clamp_ref} {nclamp} c1sd c1g vss
next_mos x 0 nfet_01v8_lvt 4 1 $cy {sum vdd sum vdd sum} [lrepeat 4 nclamp] c1sd c1g vss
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
next_mos x 2 pfet_01v8_lvt 8 4 $cy {n2 n2 vdd n1 vdd n2 n2} [lrepeat 6 n2] c4sd c4g vdd
set stripes {}
for {set k 0} {$k <= 32} {incr k} { lappend stripes [expr {$k % 2 ? "out" : "vdd"}] }
next_mos x 0 pfet_01v8_lvt 4 1 $cy $stripes [lrepeat 32 n1] c4sd c4g vdd
set y $gate_top

# row 5: bias units M10, M20, M21, M11 and cascodes M12, M13
set y [channel c5sd [expr {$y + 0.6}] {vdd u0 u1 nclamp nbias}]
set cy [expr {$y + 1.0 + 2.655}]
set gate_top [channel c5g [expr {$cy + 2.655}] {pbias pcas}]
set x 1.0
next_mos x 2 pfet_01v8 4 4 $cy {u0 vdd nclamp vdd u1} [lrepeat 4 pbias] c5sd c5g vdd
next_mos x 0 pfet_01v8_lvt 4 1 $cy {u0 nbias u1} {pcas pcas} c5sd c5g vdd
set y $gate_top

# trunks between the rows and the capacitors
set band 74.0
trunk_band $band {vss vdd out sum n1 ncomp nbias tail nclamp clamp_ref x1 x2 n2}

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
mim [expr {$left + 8.93}] [expr {$top + 14.0}] 16 nclamp vss

draw_trunks

# ports on their tracks
foreach {net name} {vdd c4sd vss c1sd vsum c2g sum c2g out c4sd pbias c5g pcas c5g} { port $net $name }

# relative to build/layout/buffer, the folder the script runs in
gds write ../../layout/buffer.gds
quit -noprompt
