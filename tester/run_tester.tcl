# Production trim and test of one part: trim at the corner's process, 27 C
# and 1.8 V, then all 256 codes at the corner's supply and temperature.
# Run by signoff from the project's root; prints "name = number" figures.

set root [pwd]
source [file join $root tester trim.tcl]
source [file join $root tester session.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "tester: $name is not set"
    }
    return $::env($name)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

set run_dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner_vdd [trim::number [environment SIGNOFF_VDD] SIGNOFF_VDD]
set corner_temp [trim::number [environment SIGNOFF_TEMP] SIGNOFF_TEMP]
set trim_vdd 1.8
set trim_temp 27

# timing of the stimulus
set edge 20e-9
set hold_step 1.5e-6
set hold_full_scale 20e-6
set hold_gain_step 10e-6
set max_step 300e-9

# The codes are stepped in a transient, as a tester steps them, because a DC
# sweep of the macro falls back to gmin stepping at every code.

# trim point: offset trim over code 0, then gain trim over code 255
set trim_levels {code {} otrim {} gtrim {}}
for {set offset 0} {$offset < 16} {incr offset} {
    dict lappend trim_levels code 0
    dict lappend trim_levels otrim $offset
    dict lappend trim_levels gtrim 8
}
for {set gain 0} {$gain < 16} {incr gain} {
    dict lappend trim_levels code 255
    dict lappend trim_levels otrim 8
    dict lappend trim_levels gtrim $gain
}
# A gain code moves the array's gate line, which 306 sink gates load, so each
# gain point waits for it; the offset code only moves the current into sum.
set trim_holds [concat [lrepeat 16 $hold_step] [list $hold_full_scale] [lrepeat 15 $hold_gain_step]]

set transfer_codes {}
for {set code 0} {$code < 256} {incr code} {
    lappend transfer_codes $code
}
set transfer_holds [lrepeat 256 $hold_step]

# long schedules go on continuation lines, eight time and level pairs a line
proc pwl {points} {
    set lines {}
    set values [lmap value $points {format %.6g $value}]
    for {set first 0} {$first < [llength $values]} {incr first 16} {
        lappend lines [join [lrange $values $first [expr {$first + 15}]]]
    }
    return "pwl(\n+ [join $lines "\n+ "])"
}

# signoff hands over the bench's cells (extracted where drawn); the other
# leaves come from their schematics
set leaves {bias_gen halfscale_source trim_offset trim_gain dac_unit array_bias bit_driver buffer}
set channel [open $netlist r]
set held_cells [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read $channel]]
close $channel
set held_cells [lmap {line name} $held_cells {string tolower $name}]
if {"buffer" ni $held_cells} {
    error "tester: $netlist holds no buffer"
}
set includes [list $header $netlist]
foreach leaf $leaves {
    if {$leaf in $held_cells} continue
    set path [file join $root build xschem $leaf.spice]
    if {![file exists $path]} {
        error "tester: no netlist $path (run make netlists)"
    }
    lappend includes $path
}
lappend includes [file join $root spice dac_array.spice] [file join $root spice barrel_trim.spice]

# deck

set schedules {}
foreach name {code otrim gtrim} {
    lassign [trim::staircase [dict get $trim_levels $name] $trim_holds $edge] points trim_samples
    dict set schedules $name [pwl $points]
}
lassign [trim::staircase $transfer_codes $transfer_holds $edge] points transfer_samples
set transfer_pwl [pwl $points]

set deck [file join $run_dir tester.sp]
set channel [open $deck w]
puts $channel "barrel-trim production tester"

# KLU halves the run time of this deck, and the tester runs no .noise. At its
# default pivot tolerance KLU stalled the Newton iterations at ff, 27 C after
# the full-scale step on some device orders; a pivot tolerance of 0.1 does
# not. A truncation tolerance of 10 lets the step grow back sooner after each
# edge and cuts a quarter of the iterations; at 20 the settling tail after a
# major carry already moves by 0.008 LSB, and at 50 by 0.1 LSB at ff.
puts $channel ".option klu trtol=10 pivrel=0.1"
foreach path $includes {
    puts $channel ".include $path"
}
puts $channel "
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {vref}
vsumlevel vsum 0 {vsum}

* trim point schedule while trimming is 1, transfer schedule after
vtrimming trimming 0 1
vcode_trim code_trim 0 [dict get $schedules code]
votrim_trim otrim_trim 0 [dict get $schedules otrim]
vgtrim_trim gtrim_trim 0 [dict get $schedules gtrim]
vcode_transfer code_transfer 0 $transfer_pwl
votrim_held otrim_held 0 8
vgtrim_held gtrim_held 0 8
bcode code 0 v = v(trimming) * v(code_trim) + (1 - v(trimming)) * v(code_transfer)
botrim otrim 0 v = v(trimming) * v(otrim_trim) + (1 - v(trimming)) * v(otrim_held)
bgtrim gtrim 0 v = v(trimming) * v(gtrim_trim) + (1 - v(trimming)) * v(gtrim_held)"

# Each pin is one bit of a level, from a CMOS driver through 1 kOhm. Between
# two whole levels the bits that change move linearly, so every edge is a
# ramp of the schedule's edge time.
proc pin_source {name level bit} {
    set weight [expr {1 << $bit}]
    set whole "floor(v($level) + 1e-6)"
    set fraction "(v($level) - $whole)"
    set now "(floor($whole / $weight + 1e-6) - 2 * floor($whole / [expr {2 * $weight}] + 1e-6))"
    set next "(floor(($whole + 1) / $weight + 1e-6) - 2 * floor(($whole + 1) / [expr {2 * $weight}] + 1e-6))"
    return "b$name ${name}_drive 0 v = v(vdd) * ((1 - $fraction) * $now + $fraction * $next)\nr$name ${name}_drive $name 1k"
}
set pins {}
for {set bit 0} {$bit < 8} {incr bit} {
    puts $channel [pin_source code$bit code $bit]
    lappend pins code$bit
}
foreach {prefix level} {trim_offset otrim trim_gain gtrim} {
    for {set bit 0} {$bit < 4} {incr bit} {
        puts $channel [pin_source $prefix$bit $level $bit]
        lappend pins $prefix$bit
    }
}
puts $channel "
xdut vdd vss vref vsum [join $pins] out barrel_trim
rload out vss 10k
cload out vss 10p
.end"
close $channel

proc run_schedule {part stop samples prefix} {
    session::run $part "tran 100n [format %.6g $stop] 0 $::max_step"
    set values {}
    set index 0
    foreach time $samples {
        set name ${prefix}_$index
        set answer [session::run $part "meas tran $name find v(out) at=[format %.6g $time]"]
        lappend values [trim::printed $answer $name]
        incr index
    }
    return $values
}

# trim point

set part [session::open $deck [file join $run_dir tester.log]]
session::run $part "save out"
session::run $part "option temp=$trim_temp"
session::run $part "alter vsupply dc=$trim_vdd"
set trim_outputs [run_schedule $part [expr {[lindex $trim_samples end] + 1e-8}] $trim_samples trim_point]

set offset_outputs [lrange $trim_outputs 0 15]
set gain_outputs [lrange $trim_outputs 16 31]
set v0_before [lindex $offset_outputs 8]
set v255_before [lindex $gain_outputs 8]
set offset_before [trim::offset_mv $v0_before]
set gain_before [trim::gain_error_pct $v0_before $v255_before]
set codes [trim::choose $offset_outputs $gain_outputs]

# every step of both trim DACs, so that a dead or reversed one is seen
set offset_ratios [trim::offset_sweep_ratios $offset_outputs]
set gain_ratios [trim::gain_sweep_ratios $v0_before $gain_outputs]
set trim_steps_ok [expr {[trim::steps_ok $offset_ratios] && [trim::steps_ok $gain_ratios]}]

# trimmed part at the corner

session::run $part "alter vtrimming dc=0"
session::run $part "alter votrim_held dc=[dict get $codes offset]"
session::run $part "alter vgtrim_held dc=[dict get $codes gain]"
session::run $part "option temp=$corner_temp"
session::run $part "alter vsupply dc=$corner_vdd"
set transfer [run_schedule $part [expr {[lindex $transfer_samples end] + 1e-8}] $transfer_samples code]
set cpu [session::cpu_seconds $part]
session::close $part

# the transfer, for plots and for comparing tester versions
set channel [open [file join $run_dir transfer.txt] w]
set code 0
foreach value $transfer {
    puts $channel "$code $value"
    incr code
}
close $channel

set monotonic [trim::monotonic $transfer]
set dnl [trim::abs_max [trim::dnl $transfer]]
set inl [trim::abs_max [trim::inl $transfer]]
set lsb [expr {1.0 / 255}]
set step_min [expr {[trim::min [trim::steps $transfer]] / $lsb}]
set offset [trim::offset_mv [lindex $transfer 0]]
set gain [trim::gain_error_pct [lindex $transfer 0] [lindex $transfer end]]

# figures

figure monotonic $monotonic
figure step_min_lsb $step_min
figure dnl_abs_max_lsb $dnl
figure inl_abs_max_lsb $inl
figure offset_mv $offset
figure gain_error_pct $gain
figure offset_before_mv $offset_before
figure gain_error_before_pct $gain_before
figure trim_offset_code [dict get $codes offset]
figure trim_gain_code [dict get $codes gain]
figure trim_in_reach [dict get $codes in_reach]
figure trim_steps_ok $trim_steps_ok
figure offset_step_min [trim::min $offset_ratios]
figure offset_step_max [trim::max $offset_ratios]
figure gain_step_min [trim::min $gain_ratios]
figure gain_step_max [trim::max $gain_ratios]
figure mismatch_pass [trim::pass $monotonic $inl 1.5]
figure mismatch_pass_tight [trim::pass $monotonic $inl 0.5]
figure trimmed_pass [trim::trimmed_pass $monotonic $inl $offset $gain [dict get $codes in_reach]]
figure vout_code0_v [lindex $transfer 0]
figure vout_code255_v [lindex $transfer end]
figure cpu_s $cpu
