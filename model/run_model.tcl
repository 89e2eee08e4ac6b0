# Model bench, run by signoff from the project's root once a corner; prints
# "name = number" figures.

set root [pwd]
source [file join $root tester trim.tcl]
source [file join $root tester session.tcl]
source [file join $root tester macro.tcl]

set run_dir [macro::environment SIGNOFF_DIR]
set header [macro::environment SIGNOFF_HEADER]
set netlist [macro::environment SIGNOFF_NETLIST]
set corner_vdd [trim::number [macro::environment SIGNOFF_VDD] SIGNOFF_VDD]
set corner_temp [trim::number [macro::environment SIGNOFF_TEMP] SIGNOFF_TEMP]
set vref [trim::number [macro::environment SIGNOFF_VREF] SIGNOFF_VREF]
set vsum [trim::number [macro::environment SIGNOFF_VSUM] SIGNOFF_VSUM]
set trim_vdd 1.8
set trim_temp 27
set osdi [file join $root build model barrel_trim.osdi]
if {![file exists $osdi]} {
    error "model: no $osdi (run make model)"
}

set leaf_includes [macro::leaf_includes $root $header $netlist]
set cpu 0.0

proc open_part {name} {
    return [session::open [file join $::run_dir $name.sp] [file join $::run_dir $name.log]]
}

proc close_part {part} {
    set seconds [session::cpu_seconds $part]
    set ::cpu [expr {$::cpu + $seconds}]
    session::close $part
    return $seconds
}

# a vector's value, after "let" where an expression is given
proc value {part name {expression {}}} {
    if {$expression ne {}} {
        session::run $part "let $name = $expression"
    }
    return [trim::printed [session::run $part "print $name"] $name]
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc include_lines {paths} {
    return [join [lmap path $paths {string cat ".include " $path}] "\n"]
}

proc pin_sources {} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines [macro::pin_source code$bit code $bit]
    }
    foreach {prefix level} {trim_offset otrim trim_gain gtrim} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines [macro::pin_source $prefix$bit $level $bit]
        }
    }
    return [join $lines "\n"]
}

set code_pins {code0 code1 code2 code3 code4 code5 code6 code7}
set offset_pins {trim_offset0 trim_offset1 trim_offset2 trim_offset3}
set gain_pins {trim_gain0 trim_gain1 trim_gain2 trim_gain3}
set neutral_bits {0 0 0 1}

# buffer block

set extra_current 20e-6
set load 10e3

# The buffer closes its loop through Rf with a test current into sum, biased
# by bias_gen and loaded as in the macro; an extra load current at out gives
# the closed loop's output resistance.
write_file [file join $run_dir buffer_block.sp] "barrel-trim buffer block in closed loop
.option klu pivrel=0.1 rshunt=1e15
[include_lines $leaf_includes]

vsupply vdd 0 {vdd}
vground vss 0 0
.include [file join $root benches reference.inc]
[macro::reference_tap reference vref {{vref}}]
[macro::reference_tap sumlevel vsum {dc {vsum} ac 1}]
xbias vdd vss vref pbias pcas bias_gen
xbuffer vdd vss vsum sum out pbias pcas buffer

* one of bias_gen's ten reference unit pairs, its drain held at fb, carries I_ref / 10
.include [file join $root benches blocks reference_unit.inc]
xcopy pbias pcas copy_drain vdd reference_unit
vcopy copy_drain copy_level 0
ecopy copy_level vss xbias.fb vss 1
itest vss sum 0
csum sum vss 1p
iextra out vss 0
rload out vss $load
cload out vss 10p
.end"

# rb from fb over I_ref, read on a copy of one reference unit pair, since the
# drawn bias_gen's devices have no names to probe. The copy has its own mismatch
# draw, so rb holds for nominal runs only, which is how this bench is run.
set part [open_part buffer_block]
session::run $part "op"
set rb [value $part rb "v(xbias.fb) / (10 * i(vcopy))"]

# test currents of vref / rb, the net currents at codes 0 and 255
set test_current [format %.6g [expr {$vref / $rb}]]
set points {}
foreach {name current} [list low $test_current high [expr {-$test_current}]] {
    session::run $part "alter itest dc=$current"
    session::run $part "op"
    dict set points $name out [value $part out_$name "v(out)"]
    dict set points $name sum [value $part sum_$name "v(sum)"]

    # loop gain from the closed loop, sum being the inverting input
    session::run $part "ac dec 20 10k 1g"
    session::run $part "let loop = v(sum) / v(vsum) / (1 - v(sum) / v(vsum))"
    session::run $part "let loop_db = db(loop)"
    session::run $part "let loop_phase = 180 / pi * cph(loop)"
    session::run $part "meas ac ugf_$name when loop_db=0 fall=1"
    session::run $part "meas ac phase_$name find loop_phase when loop_db=0 fall=1"
    dict set points $name ugf [value $part ugf_$name]
    dict set points $name pm [value $part pm_$name "180 + phase_$name"]
}
session::run $part "alter iextra dc=$extra_current"
session::run $part "op"
set out_extra [value $part out_extra "v(out)"]
close_part $part

set out_low [dict get $points low out]
set out_high [dict get $points high out]
set rf [expr {-(($out_low - [dict get $points low sum]) - ($out_high - [dict get $points high sum]))
    / (2 * $test_current)}]
set rf_rb [expr {$rf / $rb}]
set rout [expr {($out_high - $out_extra) / ($extra_current + ($out_extra - $out_high) / $load)}]

# The model's loop equation is fitted to out at both test currents, so vos
# also carries whatever else leaks into sum through Rf (the clamp). A loop
# gain too high to resolve is taken as 1e12.
set internal_low [expr {$out_low + $rout * $out_low / $load}]
set internal_high [expr {$out_high + $rout * $out_high / $load}]
set gain_factor [expr {($internal_high - $internal_low) / (2 * $test_current * $rf)}]
set a0 [expr {$gain_factor < 1 ? 1.0 / (1.0 / $gain_factor - 1.0) : 1e12}]
set vos [expr {($internal_low - $vsum) / $gain_factor + $rf * $test_current}]

# Two-pole loop of unity-gain frequency fu and phase margin pm: the second
# pole is fu tan(pm), so the closed loop has fn = fu sqrt(tan(pm)) and
# zeta = sqrt(tan(pm)) / 2. A margin at or above 90 degrees is taken as 89.9,
# which leaves the slow closed-loop pole at fu.
set ugf [expr {([dict get $points low ugf] + [dict get $points high ugf]) / 2}]
set pm [expr {([dict get $points low pm] + [dict get $points high pm]) / 2}]
set pole_ratio [expr {sqrt(tan(min($pm, 89.9) * acos(-1) / 180))}]
set fn [expr {$ugf * $pole_ratio}]
set zeta [expr {$pole_ratio / 2}]

# array block

# The array, its bias and both trim DACs as in the top, with sum held at vsum
# by a source, at the codes that isolate each bit. Operating points are used,
# since in a transient the trapezoidal rule leaves the held source's current
# ringing long after each edge.
set states {}
lappend states [list 0 8 8]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend states [list 0 [expr {8 ^ (1 << $bit)}] 8]
}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend states [list [expr {1 << $bit}] 8 8]
}
lappend states [list 255 8 8]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend states [list 255 8 [expr {8 ^ (1 << $bit)}]]
}

write_file [file join $run_dir array_block.sp] "barrel-trim array block into a held sum
.option klu pivrel=0.1 rshunt=1e15
[include_lines $leaf_includes]
.include [file join $root spice dac_array.spice]

vsupply vdd 0 {vdd}
vground vss 0 0
.include [file join $root benches reference.inc]
[macro::reference_tap reference vref {{vref}}]
vheld sum 0 {vsum}
vcode code 0 0
votrim otrim 0 8
vgtrim gtrim 0 8
[pin_sources]

xbias vdd vss vref pbias pcas bias_gen
xhalfscale vdd vss pbias pcas sum halfscale_source
xoffset vdd vss pbias pcas sum $offset_pins trim_offset
xgain vdd vss pbias pcas aref $gain_pins trim_gain
xarray vdd vss sum pbias pcas aref $code_pins dac_array
.end"

set part [open_part array_block]
set drawn {}
set index 0
foreach state $states {
    lassign $state code offset gain
    session::run $part "alter vcode dc=$code"
    session::run $part "alter votrim dc=$offset"
    session::run $part "alter vgtrim dc=$gain"
    session::run $part "op"
    lappend drawn [value $part held_$index "-i(vheld)"]
    incr index
}
close_part $part

# net current out of sum in units of vref / rb
set unit_current [expr {$vref / $rb}]
set drawn [lmap current $drawn {expr {$current / $unit_current}}]
set zero [lindex $drawn 0]
set h [expr {-$zero}]
for {set bit 0} {$bit < 4} {incr bit} {
    set sign [expr {1 - 2 * [lindex $neutral_bits $bit]}]
    set e($bit) [expr {([lindex $drawn [expr {1 + $bit}]] - $zero) / $sign}]
}
for {set bit 0} {$bit < 8} {incr bit} {
    set w($bit) [expr {[lindex $drawn [expr {5 + $bit}]] - $zero}]
}
set full_scale [expr {[lindex $drawn 13] - $zero}]
for {set bit 0} {$bit < 4} {incr bit} {
    set sign [expr {1 - 2 * [lindex $neutral_bits $bit]}]
    set d($bit) [expr {(([lindex $drawn [expr {14 + $bit}]] - $zero) / $full_scale - 1) / $sign}]
}

# macro on transistors

# The part is trimmed by the tester's own schedule and choice, then reads 16
# codes at the corner. Each code is held long enough to settle well inside
# the agreement limit after a step of 17 codes.
set transfer_codes {}
for {set step 0} {$step < 16} {incr step} {
    lappend transfer_codes [expr {17 * $step}]
}
set transfer_hold 6e-6

lassign [macro::trim_schedule] trim_levels trim_holds
set schedules {}
foreach name {code otrim gtrim} {
    lassign [trim::staircase [dict get $trim_levels $name] $trim_holds $macro::edge] points trim_samples
    dict set schedules $name [macro::pwl $points]
}
lassign [trim::staircase $transfer_codes [lrepeat 16 $transfer_hold] $macro::edge] points transfer_samples
macro::write_deck [file join $run_dir macro.sp] "barrel-trim macro for the model bench" \
    [macro::includes $root $header $netlist] $schedules [macro::pwl $points]

set part [open_part macro]
lassign [macro::trim_part $part $trim_vdd $trim_temp $trim_samples] trim_outputs codes
session::run $part "option temp=$corner_temp"
session::run $part "alter vsupply dc=$corner_vdd"
set transistors [macro::run_schedule $part [expr {[lindex $transfer_samples end] + 1e-8}] $transfer_samples code]
set macro_cpu [close_part $part]

# the same codes on the model

set parameters [list vos $vos a0 $a0 rout $rout rf_rb $rf_rb h $h fn $fn zeta $zeta]
for {set bit 0} {$bit < 8} {incr bit} {
    lappend parameters w$bit $w($bit)
}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend parameters d$bit $d($bit) e$bit $e($bit)
}
set model_card ".model macro_model barrel_trim"
foreach {name number} $parameters {
    append model_card "\n+ $name=[format %.10g $number]"
}

# signoff loads the [spice] osdi list before the deck; outside it the deck
# loads the model itself
set preload ".control\npre_osdi $osdi\n.endc"
if {[info exists env(SPICE_USERINIT_DIR)]} {
    set user_init [file join $env(SPICE_USERINIT_DIR) .spiceinit]
    if {[file exists $user_init]} {
        set channel [open $user_init r]
        if {[string first $osdi [read $channel]] >= 0} {
            set preload {}
        }
        close $channel
    }
}

write_file [file join $run_dir model.sp] "barrel-trim model with the measured parameters
$preload
$model_card

vsupply vdd 0 $corner_vdd
vground vss 0 0
.include [file join $root benches reference.inc]
[macro::reference_tap reference vref $vref]
[macro::reference_tap sumlevel vsum $vsum]
vcode code 0 0
votrim otrim 0 [dict get $codes offset]
vgtrim gtrim 0 [dict get $codes gain]
[pin_sources]

ndut vdd vss vref vsum $code_pins $offset_pins $gain_pins out macro_model
rload out vss $load
cload out vss 10p
.end"

set part [open_part model]
session::analyse $part "dc vcode 0 255 17" 16
set model {}
foreach code $transfer_codes {
    set answer [session::run $part "meas dc model_$code find v(out) at=$code"]
    lappend model [trim::printed $answer model_$code]
}
close_part $part

set errors [lmap transistor $transistors modelled $model {expr {abs($modelled - $transistor) * 1000}}]
set worst [trim::max $errors]
set worst_code [lindex $transfer_codes [lsearch -exact $errors $worst]]

# the transfer of both, for plots
set channel [open [file join $run_dir agreement.txt] w]
foreach code $transfer_codes transistor $transistors modelled $model {
    puts $channel "$code $transistor $modelled"
}
close $channel

# figures

for {set bit 0} {$bit < 8} {incr bit} {
    macro::figure w$bit $w($bit)
}
for {set bit 0} {$bit < 4} {incr bit} {
    macro::figure d$bit $d($bit)
}
macro::figure h $h
for {set bit 0} {$bit < 4} {incr bit} {
    macro::figure e$bit $e($bit)
}
macro::figure array_full_scale $full_scale
macro::figure rb_kohm [expr {$rb / 1e3}]
macro::figure rf_kohm [expr {$rf / 1e3}]
macro::figure rf_rb $rf_rb
macro::figure vos_mv [expr {$vos * 1e3}]
macro::figure a0 $a0
macro::figure rout_ohm $rout
macro::figure ugf_mhz [expr {$ugf / 1e6}]
macro::figure pm_deg $pm
macro::figure fn_mhz [expr {$fn / 1e6}]
macro::figure zeta $zeta
macro::figure trim_offset_code [dict get $codes offset]
macro::figure trim_gain_code [dict get $codes gain]
macro::figure vout_code0_v [lindex $transistors 0]
macro::figure vout_code255_v [lindex $transistors end]
macro::figure max_error_mv $worst
macro::figure max_error_code $worst_code
macro::figure cpu_macro_s $macro_cpu
macro::figure cpu_s $cpu
