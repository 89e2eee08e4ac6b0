# Production trim and test of one part: trim at the corner's process, 27 C
# and 1.8 V, then all 256 codes at the corner's supply and temperature.
# Run by signoff from the project's root; prints "name = number" figures.

set root [pwd]
source [file join $root tester trim.tcl]
source [file join $root tester session.tcl]
source [file join $root tester macro.tcl]

set run_dir [macro::environment SIGNOFF_DIR]
set header [macro::environment SIGNOFF_HEADER]
set netlist [macro::environment SIGNOFF_NETLIST]
set corner_vdd [trim::number [macro::environment SIGNOFF_VDD] SIGNOFF_VDD]
set corner_temp [trim::number [macro::environment SIGNOFF_TEMP] SIGNOFF_TEMP]
set trim_vdd 1.8
set trim_temp 27

# The codes are stepped in a transient, as a tester steps them, because a DC
# sweep of the macro falls back to gmin stepping at every code.

lassign [macro::trim_schedule] trim_levels trim_holds

set transfer_codes {}
for {set code 0} {$code < 256} {incr code} {
    lappend transfer_codes $code
}
set transfer_holds [lrepeat 256 $macro::hold_step]

# code 0 again after the transfer, at the corner's supply and after the sag
lappend transfer_codes 0 0
lappend transfer_holds $macro::hold_sag $macro::hold_sag

# deck

set schedules {}
foreach name {code otrim gtrim} {
    lassign [trim::staircase [dict get $trim_levels $name] $trim_holds $macro::edge] points trim_samples
    dict set schedules $name [macro::pwl $points]
}
lassign [trim::staircase $transfer_codes $transfer_holds $macro::edge] points transfer_samples

set deck [file join $run_dir tester.sp]
macro::write_deck $deck "barrel-trim production tester" [macro::includes $root $header $netlist] \
    $schedules [macro::pwl $points]

# trim point

set part [session::open $deck [file join $run_dir tester.log]]
lassign [macro::trim_part $part $trim_vdd $trim_temp $trim_samples] trim_outputs codes

set offset_outputs [lrange $trim_outputs 0 15]
set gain_outputs [lrange $trim_outputs 16 31]
set v0_before [lindex $offset_outputs 8]
set v255_before [lindex $gain_outputs 8]
set offset_before [trim::offset_mv $v0_before]
set gain_before [trim::gain_error_pct $v0_before $v255_before]

# every step of both trim DACs, so that a dead or reversed one is seen
set offset_ratios [trim::offset_sweep_ratios $offset_outputs]
set gain_ratios [trim::gain_sweep_ratios $v0_before $gain_outputs]
set trim_steps_ok [expr {[trim::steps_ok $offset_ratios] && [trim::steps_ok $gain_ratios]}]

# trimmed part at the corner

session::run $part "option temp=$corner_temp"
session::run $part "alter vsupply dc=$corner_vdd"
macro::supply_sag $part $corner_vdd [expr {[lindex $transfer_samples end-1] + 2e-8}]
set readings [macro::run_schedule $part [expr {[lindex $transfer_samples end] + 1e-8}] $transfer_samples code]
set cpu [session::cpu_seconds $part]
session::close $part
set transfer [lrange $readings 0 255]
lassign [lrange $readings 256 end] sag_before sag_after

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

macro::figure monotonic $monotonic
macro::figure step_min_lsb $step_min
macro::figure dnl_abs_max_lsb $dnl
macro::figure inl_abs_max_lsb $inl
macro::figure offset_mv $offset
macro::figure gain_error_pct $gain
macro::figure offset_before_mv $offset_before
macro::figure gain_error_before_pct $gain_before
macro::figure trim_offset_code [dict get $codes offset]
macro::figure trim_gain_code [dict get $codes gain]
macro::figure trim_in_reach [dict get $codes in_reach]
macro::figure trim_steps_ok $trim_steps_ok
macro::figure offset_step_min [trim::min $offset_ratios]
macro::figure offset_step_max [trim::max $offset_ratios]
macro::figure gain_step_min [trim::min $gain_ratios]
macro::figure gain_step_max [trim::max $gain_ratios]
macro::figure mismatch_pass [trim::pass $monotonic $inl 1.5]
macro::figure mismatch_pass_tight [trim::pass $monotonic $inl 0.5]
macro::figure trimmed_pass [trim::trimmed_pass $monotonic $inl $offset $gain [dict get $codes in_reach]]
macro::figure vout_code0_v [lindex $transfer 0]
macro::figure vout_code255_v [lindex $transfer end]
macro::figure offset_shift_mv [expr {($sag_after - $sag_before) * 1e3}]
macro::figure cpu_s $cpu
