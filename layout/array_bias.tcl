load array_bias
source [file join [file dirname [info script]] draw.tcl]

# stripe nets of a row: the outer stripes repeat their neighbours for the end dummies
proc with_dummies {inner} { return [list [lindex $inner 0] {*}$inner [lindex $inner end]] }

set x0 1.0

# reference sinks: 17 rows of 12 fingers (W = 1, L = 20), both halves on ng
# Each period of four fingers is MNB1 MN1 MN1 MNB1 on stripes vss nb1 ns1 nb1 vss, so
# every row ends on vss and its end dummies sit on vss with their gates.
set rows 17
set period {vss nb1 ns1 nb1}
set inner {}
for {set k 0} {$k < 3} {incr k} { lappend inner {*}$period }
lappend inner vss
set sink_stripes [with_dummies $inner]
set sink_gates [list vss {*}[lrepeat 12 ng] vss]
set sink_nf [llength $sink_gates]
set sink_width [mos_width 20 $sink_nf]
set sink_cx [expr {$x0 + $sink_width / 2.0}]
set sink_hy [expr {0.5 + 0.63}]
set dummy_stripes [lrepeat [expr {$sink_nf + 1}] vss]
set dummy_gates [lrepeat $sink_nf vss]

# dummy row, the sink rows, dummy row
set y [channel s0 0 {vss}]
set cy [expr {$y + 1.0 + $sink_hy}]
mos nfet_01v8 1 20 $sink_cx $cy $dummy_stripes $dummy_gates s0 none vss
set y [channel s1 [expr {$cy + $sink_hy}] {vss nb1 ns1}]
for {set row 1} {$row <= $rows} {incr row} {
    set cy [expr {$y + 1.0 + $sink_hy}]
    set above s[expr {$row + 1}]
    set y [channel $above [expr {$cy + $sink_hy}] [expr {$row < $rows ? {ng vss nb1 ns1} : {ng vss}}]]
    mos nfet_01v8 1 20 $sink_cx $cy $sink_stripes $sink_gates s$row $above vss
}
set cy [expr {$y + 1.0 + $sink_hy}]
mos nfet_01v8 1 20 $sink_cx $cy $dummy_stripes $dummy_gates $above none vss
set y [expr {$cy + $sink_hy}]

# reference cascodes: one row of 102 fingers (W = 0.5, L = 1) on stripes ns1 aref ns1 ...,
# its end dummies on ns1; the ncas replica and the ng tap resistor beside it
set y [channel casc [expr {$y + 0.6}] {ns1 aref vss rep ncas ng}]
set narrow_hy [expr {0.25 + 0.63}]
set cy [expr {$y + 1.0 + $narrow_hy}]
set pmos_hy [expr {2.0 + 0.655}]
set y_pcasc [channel pcasc [expr {$cy + $narrow_hy}] {ncas aref pd1 pd9 vdd}]
set inner {}
for {set k 0} {$k < 51} {incr k} { lappend inner ns1 aref }
lappend inner ns1
set width [mos_width 1 104]
mos nfet_01v8 0.5 1 [expr {$x0 + $width / 2.0}] $cy [with_dummies $inner] \
    [list ns1 {*}[lrepeat 102 ncas] ns1] casc pcasc vss
set x [expr {$x0 + $width + 2.0}]

set stripes {}
for {set k 0} {$k <= 13} {incr k} { lappend stripes [expr {$k % 2 ? "ncas" : "rep"}] }
next_mos x 2.0 nfet_01v8 0.5 1 $cy $stripes [lrepeat 13 ncas] casc pcasc vss
next_mos x 3.0 nfet_01v8 0.5 6 $cy {rep vss} {ncas} casc pcasc vss

# ng tap: one res_high_po_2p85 segment, both pads down to the cascode channel
set tap_l 26.16
set tap [res_geometry 2p85 $tap_l 1 0 0]
set tap_cx [expr {$x + [dict get $tap hx]}]
set tap [res_geometry 2p85 $tap_l 1 $tap_cx [expr {$y + 1.0 + [dict get $tap hy]}]]
place res_high_po_2p85 $tap_cx [dict get $tap cy] [list l $tap_l nx 1 viagl 100 viagr 100]
foreach end {1 -1} net {ng aref} offset {0.9 -0.9} {
    set xp [expr {$tap_cx + $offset}]
    set yp [pad_y $tap $end]
    via 1 $xp $yp 0.5
    strap $xp $yp casc $net
}
ring_strap $tap casc vss

# pmos cascodes: eight lvt units between dummies on aref, the replica's ninth beside them
set cy [expr {$y_pcasc + 1.0 + $pmos_hy}]
set y_pmirror [channel pmirror [expr {$cy + $pmos_hy}] {pcas vdd pd1 pd9}]
set width [mos_width 1 10]
mos pfet_01v8_lvt 4 1 [expr {$x0 + $width / 2.0}] $cy \
    {aref aref pd1 aref pd1 aref pd1 aref pd1 aref aref} [list aref {*}[lrepeat 8 pcas] aref] pcasc pmirror vdd
set x [expr {$x0 + $width + 2.0}]
next_mos x 0 pfet_01v8_lvt 4 1 $cy {pd9 ncas} {pcas} pcasc pmirror vdd

# pmos mirror: eight units on pd1 and the ninth on pd9 in one row, dummies at both ends
set cy [expr {$y_pmirror + 1.0 + $pmos_hy}]
channel pgate [expr {$cy + $pmos_hy}] {pbias}
set width [mos_width 4 11]
mos pfet_01v8 4 4 [expr {$x0 + $width / 2.0}] $cy \
    {vdd vdd pd1 vdd pd1 vdd pd1 vdd pd1 vdd pd9 pd9} [list vdd {*}[lrepeat 9 pbias] pd9] pmirror pgate vdd

# trunks right of the sink rows, then the gate line capacitors
set band [expr {$x0 + $sink_width + 2.0}]
trunk_band $band {vss ng nb1 ns1 aref ncas vdd pd1 pd9}
set left [expr {$band + [llength $trunks] * 1.6 + 2.5}]
set top [mim_array [expr {$left + 22.46}] 26.0 20 ng vss]
mim [expr {$left + 15.93}] [expr {$top + 6.0 + 16.2}] 30 ncas vss

draw_trunks

foreach {net name} {vss s0 ng s2 aref casc ncas pcasc vdd pmirror pcas pmirror pbias pgate} { port $net $name }

# relative to build/layout/array_bias, the folder the script runs in
gds write ../../layout/array_bias.gds
quit -noprompt
