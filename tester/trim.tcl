package provide trim 1.0

namespace eval trim {
    variable span_v 1.0
    variable zero_v 0.2
    variable codes 256
    variable lsb_v [expr {1.0 / 255}]
    variable offset_step_mv [expr {1000.0 / 255 / 2}]
    variable gain_step_pct 0.4
    variable neutral 8
    variable code_max 15
}

proc trim::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "trim: $what is not a number: '$value'"
    }
    return $value
}

# figures before and after trim

proc trim::offset_mv {v0} {
    variable zero_v
    number $v0 "code 0 output"
    return [expr {($v0 - $zero_v) * 1000.0}]
}

proc trim::gain_error_pct {v0 v255} {
    variable span_v
    number $v0 "code 0 output"
    number $v255 "code 255 output"
    return [expr {(($v255 - $v0) - $span_v) / $span_v * 100.0}]
}

# production trim codes

# The code whose measured output lies nearest the target is taken, so unequal
# trim steps cost nothing. A target beyond the sweep's ends by more than half
# the end step is out of reach, and the end code is kept.
proc trim::nearest {values target} {
    variable code_max
    if {[llength $values] != $code_max + 1} {
        error "trim: trim sweep has [llength $values] points, not [expr {$code_max + 1}]"
    }
    number $target "trim target"
    set best {}
    set code 0
    foreach value $values {
        number $value "trim sweep point"
        set distance [expr {abs($value - $target)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
        incr code
    }
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    set low_edge [expr {$low - ([lindex $sorted 1] - $low) / 2.0}]
    set high_edge [expr {$high + ($high - [lindex $sorted end-1]) / 2.0}]
    set in_reach [expr {$target >= $low_edge && $target <= $high_edge}]
    return [list $best $in_reach]
}

# offset code from the code 0 outputs, gain code from the span at code 255
# against code 0 at the neutral offset code
proc trim::choose {offset_outputs gain_outputs} {
    variable zero_v
    variable span_v
    variable neutral
    set v0 [lindex $offset_outputs $neutral]
    number $v0 "code 0 output"
    set spans {}
    foreach value $gain_outputs {
        number $value "code 255 output"
        lappend spans [expr {$value - $v0}]
    }
    lassign [nearest $offset_outputs $zero_v] offset offset_in_reach
    lassign [nearest $spans $span_v] gain gain_in_reach
    return [dict create offset $offset gain $gain \
        offset_clamped [expr {!$offset_in_reach}] gain_clamped [expr {!$gain_in_reach}] \
        in_reach [expr {$offset_in_reach && $gain_in_reach}]]
}

# linearity

proc trim::steps {values} {
    set steps {}
    set previous {}
    foreach value $values {
        number $value "transfer point"
        if {$previous ne {}} {
            lappend steps [expr {$value - $previous}]
        }
        set previous $value
    }
    return $steps
}

proc trim::check_transfer {values} {
    variable codes
    if {[llength $values] != $codes} {
        error "trim: transfer has [llength $values] points, not $codes"
    }
    foreach value $values {number $value "transfer point"}
}

# every step strictly positive; a flat step counts as a failure
proc trim::monotonic {values} {
    check_transfer $values
    foreach step [steps $values] {
        if {$step <= 0} {return 0}
    }
    return 1
}

proc trim::endpoint_lsb {values} {
    check_transfer $values
    set lsb [expr {([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1)}]
    if {$lsb <= 0} {
        error "trim: end points give no positive LSB"
    }
    return $lsb
}

proc trim::dnl {values} {
    set lsb [endpoint_lsb $values]
    set dnl {}
    foreach step [steps $values] {
        lappend dnl [expr {$step / $lsb - 1.0}]
    }
    return $dnl
}

proc trim::inl {values} {
    set lsb [endpoint_lsb $values]
    set first [lindex $values 0]
    set inl {}
    set code 0
    foreach value $values {
        lappend inl [expr {($value - $first) / $lsb - $code}]
        incr code
    }
    return $inl
}

proc trim::abs_max {values} {
    if {[llength $values] == 0} {
        error "trim: no values to take the largest magnitude of"
    }
    set worst 0.0
    foreach value $values {
        number $value "value"
        if {abs($value) > $worst} {set worst [expr {abs($value)}]}
    }
    return $worst
}

proc trim::min {values} {
    if {[llength $values] == 0} {
        error "trim: no values to take the smallest of"
    }
    foreach value $values {number $value "value"}
    return [tcl::mathfunc::min {*}$values]
}

proc trim::max {values} {
    if {[llength $values] == 0} {
        error "trim: no values to take the largest of"
    }
    foreach value $values {number $value "value"}
    return [tcl::mathfunc::max {*}$values]
}

# trim DAC steps, each in units of its nominal step
proc trim::step_ratios {values nominal} {
    if {[llength $values] != 16} {
        error "trim: trim sweep has [llength $values] points, not 16"
    }
    set ratios {}
    foreach step [steps $values] {
        lappend ratios [expr {$step / $nominal}]
    }
    return $ratios
}

# Each trim step must have the right sign and lie within half a step of its
# nominal size, so that a reversed or dead trim DAC is caught on every part.
proc trim::steps_ok {ratios} {
    foreach ratio $ratios {
        if {$ratio < 0.5 || $ratio > 1.5} {return 0}
    }
    return 1
}

proc trim::offset_sweep_ratios {code0_outputs} {
    variable offset_step_mv
    return [step_ratios $code0_outputs [expr {$offset_step_mv / 1000.0}]]
}

proc trim::gain_sweep_ratios {code0_output code255_outputs} {
    variable gain_step_pct
    variable span_v
    number $code0_output "code 0 output"
    set spans {}
    foreach value $code255_outputs {
        number $value "code 255 output"
        lappend spans [expr {$value - $code0_output}]
    }
    return [step_ratios $spans [expr {$gain_step_pct / 100.0 * $span_v}]]
}

# sample verdicts

proc trim::pass {monotonic inl_abs_max limit_lsb} {
    return [expr {$monotonic && $inl_abs_max <= $limit_lsb}]
}

proc trim::trimmed_pass {monotonic inl_abs_max offset_mv gain_error_pct in_reach} {
    return [expr {[pass $monotonic $inl_abs_max 1.5] && abs($offset_mv) <= 3.0
        && abs($gain_error_pct) <= 0.5 && $in_reach}]
}

# stimulus schedules

# Levels held in turn, each for its own time, with a linear edge into each
# new level. Returns the PWL points and the time at which each level is read,
# just before the next edge.
proc trim::staircase {levels holds edge {margin 1e-8}} {
    if {[llength $levels] == 0 || [llength $levels] != [llength $holds]} {
        error "trim: staircase needs one hold time a level"
    }
    set points [list 0 [lindex $levels 0]]
    set samples {}
    set time 0.0
    set previous {}
    foreach level $levels hold $holds {
        number $level "staircase level"
        number $hold "hold time"
        if {$hold <= $edge + $margin} {
            error "trim: hold time $hold leaves no settled part after the edge"
        }
        if {$previous ne {}} {
            lappend points $time $previous [expr {$time + $edge}] $level
        }
        set time [expr {$time + $hold}]
        lappend samples [expr {$time - $margin}]
        set previous $level
    }
    lappend points $time $previous
    return [list $points $samples]
}

# the value of "print NAME" from ngspice's answer lines
proc trim::printed {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "trim: expected one value of $name, found [llength $found]"
    }
    return [number [lindex $found 0] $name]
}
