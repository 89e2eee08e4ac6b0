load bias_gen
source [file join [file dirname [info script]] draw.tcl]

# Rb row: dummy, Rb 16, dummy
set y [channel rsd 0 {vss fb}]
set rb_l 26.16
set rb [res_geometry 2p85 $rb_l 18 0 0]
set rb_cy [expr {$y + 1.0 + [dict get $rb hy]}]
set rb_cx [expr {1.0 + [dict get $rb hx]}]
set rb [res_geometry 2p85 $rb_l 18 $rb_cx $rb_cy]
place res_high_po_2p85 $rb_cx $rb_cy [list l $rb_l nx 18 viagl 100 viagr 100]
for {set k 1} {$k < 16} {incr k} { bridge $rb $k [expr {$k + 1}] [expr {$k % 2 ? 1 : -1}] }
pad_strap $rb 16 -1 rsd vss
pad_strap $rb 1 -1 rsd fb

# both ends of each dummy on vss
foreach end {1 -1} {
    ring_to_left $rb 0 $end
    bridge $rb 17 ring $end
}
ring_strap $rb rsd vss
set y [expr {$rb_cy + [dict get $rb hy]}]

# row 1: fold sinks M3 M4, replica MNB, diodes MHN and MCN
set y [channel c1sd [expr {$y + 1.0}] {vss n3 n4 nby ncb pcas}]
set cy [expr {$y + 1.0 + 6.63}]
set gate_top [channel c1g [expr {$cy + 6.63}] {nbn ncb}]
set x 1.0
next_mos x 2 nfet_01v8 12 12 $cy {n3 vss n4} {nbn nbn} c1sd c1g vss
next_mos x 2 nfet_01v8 12 12 $cy {nby vss} {nbn} c1sd c1g vss
next_mos x 0 nfet_01v8 1 8 $cy {pcas vss ncb} {ncb ncb} c1sd c1g vss
set y $gate_top

# row 2: fold cascodes M5 and M6, replica cascode MNBC
set y [channel c2sd [expr {$y + 0.6}] {vss n3 nd n4 pbias nby nbn}]
set cy [expr {$y + 1.0 + 4.63}]
set gate_top [channel c2g [expr {$cy + 4.63}] {ncb}]
set x 1.0
next_mos x 2 nfet_01v8 4 1 $cy {n3 nd} {ncb} c2sd c2g vss
next_mos x 2 nfet_01v8 4 1 $cy {n4 pbias} {ncb} c2sd c2g vss
next_mos x 0 nfet_01v8 8 1 $cy {nby nbn} {ncb} c2sd c2g vss
set y $gate_top

# row 3: input pair, fingers M1 M2 M2 M1 between dummies
# Single-finger ABBA ends on drain stripes, so both dummies sit on n3.
set y [channel c3sd [expr {$y + 0.6}] {vdd n3 tail n4}]
set cy [expr {$y + 1.0 + 4.155}]
set gate_top [channel c3g [expr {$cy + 4.155}] {fb vref}]
set w [mos_width 14 6]
mos pfet_01v8_lvt 7 14 [expr {1.0 + $w / 2}] $cy {n3 n3 tail n4 tail n3 n3} \
    {n3 fb vref vref fb n3} c3sd c3g vdd
set y $gate_top

# row 4: reference units MR0 to MR9 between dummies, then the tail MT and the bias copies MH1 and MH2
set y [channel c4sd [expr {$y + 0.6}] {vdd xr tail ncb nbn}]
set cy [expr {$y + 1.0 + 2.655}]
set gate_top [channel c4g [expr {$cy + 2.655}] {pbias}]
set stripes {vdd}
for {set k 0} {$k <= 10} {incr k} { lappend stripes [expr {$k % 2 ? "xr" : "vdd"}] }
lappend stripes vdd
set units_w [mos_width 4 12]
set units_cx [expr {1.0 + $units_w / 2}]
mos pfet_01v8 4 4 $units_cx $cy $stripes [list vdd {*}[lrepeat 10 pbias] vdd] c4sd c4g vdd
set x [expr {1.0 + $units_w + 2}]
next_mos x 2 pfet_01v8 4 4 $cy {tail vdd ncb} {pbias pbias} c4sd c4g vdd
next_mos x 0 pfet_01v8 4 4 $cy {vdd nbn} {pbias} c4sd c4g vdd
set y $gate_top

# row 5: cascodes MC0 to MC9 between dummies over the units, load M7 M8, pcas diode MCD
set y [channel c5sd [expr {$y + 0.6}] {vdd xr fb nd pbias pcas}]
set cy [expr {$y + 1.0 + 2.655}]
set gate_top [channel c5g [expr {$cy + 2.655}] {pcas nd}]
set stripes {xr}
for {set k 0} {$k <= 10} {incr k} { lappend stripes [expr {$k % 2 ? "fb" : "xr"}] }
lappend stripes xr
mos pfet_01v8_lvt 4 1 $units_cx $cy $stripes [list xr {*}[lrepeat 10 pcas] xr] c5sd c5g vdd
set x [expr {1.0 + $units_w + 2}]
next_mos x 2 pfet_01v8 4 8 $cy {nd vdd pbias} {nd nd} c5sd c5g vdd
next_mos x 0 pfet_01v8_lvt 1 4 $cy {pcas vdd} {pcas} c5sd c5g vdd
set y $gate_top

# row 6: start-up, pull-ups MSU1 MSU2 in series, MSD and MS
set y [channel c6sd [expr {$y + 0.6}] {vdd vss su st pbias}]
set cy [expr {$y + 1.0 + 1.655}]
set gate_top [channel c6g [expr {$cy + 1.655}] {vss ncb st}]
set x 1.0
next_mos x 3 pfet_01v8 0.42 15 $cy {vdd su st} {vss vss} c6sd c6g vdd
next_mos x 2 nfet_01v8 2 1 $cy {st vss} {ncb} c6sd c6g vss
next_mos x 0 nfet_01v8 0.42 1 $cy {pbias vss} {st} c6sd c6g vss
set y $gate_top

# trunks right of the rows, then the capacitors
set band 91.0
trunk_band $band {vss vdd fb n3 n4 nd pbias pcas ncb nbn nby tail xr st}

# XCP as four units of 25 um, XCC one of 20 um, bottom plates on vdd
set left [expr {$band + [llength $trunks] * 1.6 + 2.5}]
set top [mim_array [expr {$left + 27.46}] [expr {2.2 + 26.6}] 25 pbias vdd]
mim [expr {$left + 10.93}] [expr {$top + 16.0}] 20 pcas vdd

draw_trunks

# ports on their tracks, and fb labelled for probes at the level above
foreach {net name} {vdd c4sd vss c1sd vref c3g pbias c4g pcas c5g fb rsd} { port $net $name }

# relative to build/layout/bias_gen, the folder the script runs in
gds write ../../layout/bias_gen.gds
quit -noprompt
