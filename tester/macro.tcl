package provide macro 1.0

# The whole macro on transistors as the tester drives it, shared by the
# tester and the model bench so that both trim the part the same way.

namespace eval macro {
    variable leaves {bias_gen halfscale_source trim_offset trim_gain dac_unit array_bias bit_driver buffer}

    # timing of the stimulus
    variable edge 20e-9
    variable hold_step 2e-6
    variable hold_full_scale 20e-6
    variable hold_gain_step 10e-6
    variable max_step 300e-9

    # supply sag after the transfer: code 0 read at the corner's supply and
    # again after a 1 us ramp to the lowest supply
    variable sag_vdd 1.55
    variable hold_sag 10e-6
    variable sag_ramp 1e-6
}

# settings that signoff hands to a bench
proc macro::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "macro: $name is not set"
    }
    return $::env($name)
}

# one figure a line, as signoff reads them
proc macro::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# long schedules go on continuation lines, eight time and level pairs a line
proc macro::pwl {points} {
    set lines {}
    set values [lmap value $points {format %.6g $value}]
    for {set first 0} {$first < [llength $values]} {incr first 16} {
        lappend lines [join [lrange $values $first [expr {$first + 15}]]]
    }
    return "pwl(\n+ [join $lines "\n+ "])"
}

# Each pin is one bit of a level, from a CMOS driver through 1 kOhm. Between
# two whole levels the bits that change move linearly, so every edge is a
# ramp of the schedule's edge time.
proc macro::pin_source {name level bit} {
    set weight [expr {1 << $bit}]
    set whole "floor(v($level) + 1e-6)"
    set fraction "(v($level) - $whole)"
    set now "(floor($whole / $weight + 1e-6) - 2 * floor($whole / [expr {2 * $weight}] + 1e-6))"
    set next "(floor(($whole + 1) / $weight + 1e-6) - 2 * floor(($whole + 1) / [expr {2 * $weight}] + 1e-6))"
    return "b$name ${name}_drive 0 v = v(vdd) * ((1 - $fraction) * $now + $fraction * $next)\nr$name ${name}_drive $name 1k"
}

# signoff hands over the bench's cells (extracted where drawn); the other
# leaves come from their schematics
proc macro::leaf_includes {root header netlist} {
    variable leaves
    set channel [open $netlist r]
    set held_cells [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read $channel]]
    close $channel
    set held_cells [lmap {line name} $held_cells {string tolower $name}]
    if {"buffer" ni $held_cells} {
        error "macro: $netlist holds no buffer"
    }
    set includes [list $header $netlist]
    foreach leaf $leaves {
        if {$leaf in $held_cells} continue
        set path [file join $root build xschem $leaf.spice]
        if {![file exists $path]} {
            error "macro: no netlist $path (run make netlists)"
        }
        lappend includes $path
    }
    return $includes
}

proc macro::includes {root header netlist} {
    set includes [leaf_includes $root $header $netlist]
    lappend includes [file join $root spice dac_array.spice] [file join $root spice barrel_trim.spice] \
        [file join $root benches reference.inc]
    return $includes
}

# vref and vsum come from the chip's reference through its tap resistance and
# decoupling (benches/reference.inc), as in every bench
proc macro::reference_tap {name pin level} {
    return "v$name ${pin}_tap 0 $level\nr$name ${pin}_tap $pin {tap_resistance}\nc$name $pin 0 {tap_capacitance}"
}

# trim point: offset trim over code 0, then gain trim over code 255
proc macro::trim_schedule {} {
    variable hold_step
    variable hold_full_scale
    variable hold_gain_step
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
    return [list $trim_levels $trim_holds]
}

# The deck trims with the trim schedule while v(trimming) is 1 and reads the
# transfer schedule after it, with the trim codes held.
proc macro::write_deck {deck title includes schedules transfer_pwl} {
    set channel [open $deck w]
    puts $channel $title

    # KLU halves the run time of this deck, and the tester runs no .noise. At its
    # default pivot tolerance KLU stalled the Newton iterations at ff, 27 C after
    # the full-scale step on some device orders; a pivot tolerance of 0.1 does
    # not. With the extracted cells and the two-halves unit sink it still stalled
    # until every node got 1 fS to ground (rshunt); 1 pS moved out by 30 uV.
    # A truncation tolerance of 10 lets the step grow back sooner after each
    # edge and cuts a quarter of the iterations; at 20 the settling tail after a
    # major carry already moves by 0.008 LSB, and at 50 by 0.1 LSB at ff.
    puts $channel ".option klu trtol=10 pivrel=0.1 rshunt=1e15"
    foreach path $includes {
        puts $channel ".include $path"
    }
    puts $channel "
vsupply vdd 0 {vdd}
vground vss 0 0
[reference_tap reference vref {{vref}}]
[reference_tap sumlevel vsum {{vsum}}]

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
}

proc macro::run_schedule {part stop samples prefix} {
    variable max_step
    session::run $part "tran 100n [format %.6g $stop] 0 $max_step"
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

# The supply follows a ramp from the corner's level to sag_vdd, starting at
# the given time, in the transfer's transient only.
proc macro::supply_sag {part corner_vdd start} {
    variable sag_vdd
    variable sag_ramp
    set points [list 0 $corner_vdd $start $corner_vdd [expr {$start + $sag_ramp}] $sag_vdd]
    session::run $part "alter vsupply pwl = \[ [lmap value $points {format %.6g $value}] \]"
}

# Trim at the trim point, then hold the chosen codes, so that the part reads
# the transfer schedule at the corner. Returns the trim point's readings and
# the codes of trim::choose.
proc macro::trim_part {part trim_vdd trim_temp trim_samples} {
    session::run $part "save out"
    session::run $part "option temp=$trim_temp"
    session::run $part "alter vsupply dc=$trim_vdd"
    set trim_outputs [run_schedule $part [expr {[lindex $trim_samples end] + 1e-8}] $trim_samples trim_point]
    set codes [trim::choose [lrange $trim_outputs 0 15] [lrange $trim_outputs 16 31]]
    session::run $part "alter vtrimming dc=0"
    session::run $part "alter votrim_held dc=[dict get $codes offset]"
    session::run $part "alter vgtrim_held dc=[dict get $codes gain]"
    return [list $trim_outputs $codes]
}
