package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tester trim.tcl]

# a part that follows the macro's transfer, with its own offset and gain error
proc part_output {code offset_code gain_code offset_mv gain_error_pct} {
    set gain [expr {1.0 + $gain_error_pct / 100.0}]
    set ideal [expr {0.7 + 0.5 * ((2.0 * $code * (1 + 0.004 * ($gain_code - 8)) + ($offset_code - 8)) / 255 - 1)}]
    return [expr {0.2 + ($ideal - 0.2) * $gain + $offset_mv / 1000.0}]
}

proc part_transfer {offset_code gain_code offset_mv gain_error_pct} {
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        lappend values [part_output $code $offset_code $gain_code $offset_mv $gain_error_pct]
    }
    return $values
}

proc ideal_transfer {} {
    return [part_transfer 8 8 0.0 0.0]
}

# offset and gain error

test offset-known {a 4 mV offset reads 4 mV} -body {
    format %.3f [trim::offset_mv 0.204]
} -result 4.000

test offset-sign {a low code 0 reads a negative offset} -body {
    format %.3f [trim::offset_mv 0.197]
} -result -3.000

test gain-known {a span of 1.01 V is a gain error of +1 %} -body {
    format %.3f [trim::gain_error_pct 0.2 1.21]
} -result 1.000

test gain-swapped-ends {swapping code 0 and 255 gives a gain error near -200 %} -body {
    format %.1f [trim::gain_error_pct 1.2 0.2]
} -result -200.0

test gain-factor-two {a span of 2 V is a gain error of +100 %, not +50 %} -body {
    format %.1f [trim::gain_error_pct 0.2 2.2]
} -result 100.0

# trim codes

proc offset_outputs {offset_mv gain_error_pct} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend values [part_output 0 $code 8 $offset_mv $gain_error_pct]
    }
    return $values
}

proc gain_outputs {offset_mv gain_error_pct} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend values [part_output 255 8 $code $offset_mv $gain_error_pct]
    }
    return $values
}

proc chosen {offset_mv gain_error_pct} {
    trim::choose [offset_outputs $offset_mv $gain_error_pct] [gain_outputs $offset_mv $gain_error_pct]
}

test choose-neutral {a perfect part keeps both codes at 8} -body {
    set codes [chosen 0.0 0.0]
    list [dict get $codes offset] [dict get $codes gain] [dict get $codes in_reach]
} -result {8 8 1}

test choose-positive-offset {+4 mV takes the offset code down by two steps} -body {
    dict get [chosen 4.0 0.0] offset
} -result 6

test choose-negative-offset {-4 mV takes the offset code up by two steps} -body {
    dict get [chosen -4.0 0.0] offset
} -result 10

test choose-gain {+0.8 % takes the gain code down by two steps} -body {
    dict get [chosen 0.0 0.8] gain
} -result 6

test choose-gain-negative {-1.2 % takes the gain code up by three steps} -body {
    dict get [chosen 0.0 -1.2] gain
} -result 11

test choose-offset-free-of-gain {a gain error leaves the offset code alone} -body {
    list [dict get [chosen 0.0 2.0] offset] [dict get [chosen 0.0 -2.0] offset]
} -result {8 8}

test choose-residual-shrinks {a +4 mV part ends nearer 0.2 V after trim} -body {
    set before [trim::offset_mv [part_output 0 8 8 4.0 0.0]]
    set codes [chosen 4.0 0.0]
    set after [trim::offset_mv [part_output 0 [dict get $codes offset] 8 4.0 0.0]]
    expr {abs($after) < abs($before) && abs($after) < 1.0}
} -result 1

test choose-gain-residual-shrinks {a +1.2 % part ends within 0.2 % after trim} -body {
    set gain [dict get [chosen 0.0 1.2] gain]
    set after [trim::gain_error_pct [part_output 0 8 $gain 0.0 1.2] [part_output 255 8 $gain 0.0 1.2]]
    expr {abs($after) < 0.2}
} -result 1

test choose-clamp-high {an offset beyond reach clamps to 0 and is reported} -body {
    set codes [chosen 20.0 0.0]
    list [dict get $codes offset] [dict get $codes offset_clamped] [dict get $codes in_reach]
} -result {0 1 0}

test choose-clamp-low {a gain error beyond reach clamps to 15 and is reported} -body {
    set codes [chosen 0.0 -4.0]
    list [dict get $codes gain] [dict get $codes gain_clamped] [dict get $codes in_reach]
} -result {15 1 0}

test choose-edge-of-reach {-13.7 mV is still within reach at code 15} -body {
    set codes [chosen -13.7 0.0]
    list [dict get $codes offset] [dict get $codes in_reach]
} -result {15 1}

test choose-garbled {a garbled sweep point fails} -body {
    set values [offset_outputs 0.0 0.0]
    lset values 3 abc
    trim::choose $values [gain_outputs 0.0 0.0]
} -returnCodes error -match glob -result {*not a number*}

test choose-short-sweep {a trim sweep of 15 points fails} -body {
    trim::choose [lrange [offset_outputs 0.0 0.0] 0 end-1] [gain_outputs 0.0 0.0]
} -returnCodes error -match glob -result {*15 points*}

# Unequal steps: the step from code 9 to 10 is 3.5 mV and the others 1.5 mV.
# Rounding by the nominal step of 1.96 mV would send a part at -5 mV to code
# 11 (a residual of +1.5 mV here) and a part at -3 mV to code 10 (+2.0 mV).
# The nearest codes are 10 (0 mV) and 9 (-1.5 mV).
proc unequal_sweep {offset_mv} {
    set values {}
    set level [expr {0.2 + $offset_mv / 1000.0 - 8 * 0.0015}]
    for {set code 0} {$code < 16} {incr code} {
        lappend values $level
        set level [expr {$level + ($code == 9 ? 0.0035 : 0.0015)}]
    }
    return $values
}

test nearest-unequal-rising {the measured nearest code wins over the nominal one} -body {
    lassign [trim::nearest [unequal_sweep -5.0] 0.2] code in_reach
    list $code $in_reach
} -result {10 1}

test nearest-unequal-falling {the same sweep read from a falling DAC gives the mirrored code} -body {
    lassign [trim::nearest [lreverse [unequal_sweep -5.0]] 0.2] code in_reach
    list $code $in_reach
} -result {5 1}

test nearest-unequal-below {below the large step the nearest code is taken in both orders} -body {
    lassign [trim::nearest [unequal_sweep -3.0] 0.2] rising
    lassign [trim::nearest [lreverse [unequal_sweep -3.0]] 0.2] falling
    list $rising $falling
} -result {9 6}

test nearest-reach-unequal-ends {reach ends half the end step beyond the sweep, in both orders} -body {
    set values {0.190 0.1905 0.191 0.1915 0.192 0.1925 0.193 0.1935 0.194 0.1945 0.195 0.1955 0.196 0.1965 0.197 0.199}
    set falling [lreverse $values]
    concat [trim::nearest $values 0.1999] [trim::nearest $values 0.2001] \
        [trim::nearest $falling 0.18976] [trim::nearest $falling 0.18974]
} -result {15 1 15 0 15 1 15 0}

# monotonic rule

test monotonic-ideal {the ideal transfer is monotonic} -body {
    trim::monotonic [ideal_transfer]
} -result 1

test monotonic-zero-step {a zero step is not monotonic} -body {
    set values [ideal_transfer]
    lset values 128 [lindex $values 127]
    trim::monotonic $values
} -result 0

test monotonic-negative-step {a -1 uV step is not monotonic} -body {
    set values [ideal_transfer]
    lset values 128 [expr {[lindex $values 127] - 1e-6}]
    trim::monotonic $values
} -result 0

test monotonic-small-positive {a +1 uV step is still monotonic} -body {
    set values [ideal_transfer]
    lset values 128 [expr {[lindex $values 127] + 1e-6}]
    trim::monotonic $values
} -result 1

test monotonic-short {a transfer with 255 points fails} -body {
    trim::monotonic [lrange [ideal_transfer] 0 end-1]
} -returnCodes error -match glob -result {*255 points*}

test monotonic-garbled {a garbled point fails} -body {
    set values [ideal_transfer]
    lset values 40 0.3x
    trim::monotonic $values
} -returnCodes error -match glob -result {*not a number*}

# linearity

test dnl-ideal {the ideal transfer has no DNL} -body {
    expr {[trim::abs_max [trim::dnl [ideal_transfer]]] < 1e-9}
} -result 1

test dnl-missing-step {a missing step at code 128 is a DNL of -1 LSB there} -body {
    set values [ideal_transfer]
    for {set code 128} {$code < 256} {incr code} {
        lset values $code [expr {[lindex $values $code] - 1.0 / 255}]
    }
    set dnl [trim::dnl $values]
    list [format %.2f [lindex $dnl 127]] [format %.2f [trim::abs_max $dnl]]
} -result {-1.00 1.00}

test dnl-double-step {a step of two LSB is a DNL near +1, less the end-point LSB's growth} -body {
    set values [ideal_transfer]
    for {set code 64} {$code < 256} {incr code} {
        lset values $code [expr {[lindex $values $code] + 1.0 / 255}]
    }
    format %.3f [lindex [trim::dnl $values] 63]
} -result 0.992

test dnl-gain-free {a gain error alone gives no DNL, since the LSB is taken from the end points} -body {
    expr {[trim::abs_max [trim::dnl [part_transfer 8 8 3.0 2.0]]] < 1e-9}
} -result 1

test inl-bow {a bow of 1 LSB at mid-scale reads 1 LSB of INL} -body {
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        set bow [expr {4.0 * $code * (255 - $code) / (255.0 * 255.0) / 255}]
        lappend values [expr {0.2 + $code / 255.0 + $bow}]
    }
    format %.2f [trim::abs_max [trim::inl $values]]
} -result 1.00

test inl-ends {INL is zero at both end points} -body {
    set inl [trim::inl [part_transfer 8 8 3.0 2.0]]
    list [format %.6f [lindex $inl 0]] [format %.6f [lindex $inl end]]
} -result {0.000000 0.000000}

test inl-falling {a falling transfer has no positive LSB and fails} -body {
    trim::inl [lreverse [ideal_transfer]]
} -returnCodes error -match glob -result {*no positive LSB*}

# worst of unequal values, in both orders

test abs-max-order-a {the larger magnitude is found when it comes first} -body {
    trim::abs_max {-3.0 1.0}
} -result 3.0

test abs-max-order-b {the larger magnitude is found when it comes last} -body {
    trim::abs_max {1.0 -3.0}
} -result 3.0

test abs-max-positive-order {a positive worst is found in both orders} -body {
    list [trim::abs_max {2.5 -0.5}] [trim::abs_max {-0.5 2.5}]
} -result {2.5 2.5}

test min-both-orders {the smallest step is found in both orders} -body {
    list [trim::min {0.4 -0.1}] [trim::min {-0.1 0.4}]
} -result {-0.1 -0.1}

test max-both-orders {the largest is found in both orders} -body {
    list [trim::max {0.4 -0.1}] [trim::max {-0.1 0.4}]
} -result {0.4 0.4}

test abs-max-empty {no values fail} -body {
    trim::abs_max {}
} -returnCodes error -match glob -result {*no values*}

# trim DAC steps

proc offset_sweep {step_mv} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend values [expr {0.2 + ($code - 8) * $step_mv / 1000.0}]
    }
    return $values
}

test offset-steps-nominal {the nominal offset DAC passes} -body {
    trim::steps_ok [trim::offset_sweep_ratios [offset_sweep 1.96]]
} -result 1

test offset-steps-reversed {a reversed offset DAC fails} -body {
    trim::steps_ok [trim::offset_sweep_ratios [offset_sweep -1.96]]
} -result 0

test offset-steps-dead {a dead offset DAC fails} -body {
    trim::steps_ok [trim::offset_sweep_ratios [offset_sweep 0.0]]
} -result 0

test offset-steps-double {an offset DAC with twice the step fails} -body {
    trim::steps_ok [trim::offset_sweep_ratios [offset_sweep 3.92]]
} -result 0

test offset-steps-one-reversed {one reversed bit fails} -body {
    set values [offset_sweep 1.96]
    lset values 4 [expr {[lindex $values 3] - 0.001}]
    trim::steps_ok [trim::offset_sweep_ratios $values]
} -result 0

test gain-steps-nominal {the nominal gain DAC passes} -body {
    set v255 {}
    for {set code 0} {$code < 16} {incr code} {
        lappend v255 [part_output 255 8 $code 0.0 0.0]
    }
    list [trim::steps_ok [trim::gain_sweep_ratios 0.2 $v255]] \
        [format %.2f [trim::min [trim::gain_sweep_ratios 0.2 $v255]]]
} -result {1 1.00}

test gain-steps-reversed {a reversed gain DAC fails} -body {
    set v255 {}
    for {set code 0} {$code < 16} {incr code} {
        lappend v255 [part_output 255 8 [expr {15 - $code}] 0.0 0.0]
    }
    trim::steps_ok [trim::gain_sweep_ratios 0.2 $v255]
} -result 0

test trim-sweep-short {a trim sweep of 15 points fails} -body {
    trim::offset_sweep_ratios [lrange [offset_sweep 1.96] 0 end-1]
} -returnCodes error -match glob -result {*15 points*}

# sample verdicts

test pass-inl-limit {INL of 1.5 LSB passes, 1.6 fails} -body {
    list [trim::pass 1 1.5 1.5] [trim::pass 1 1.6 1.5] [trim::pass 0 0.1 1.5]
} -result {1 0 0}

test trimmed-pass {a trimmed sample must also meet offset, gain and reach} -body {
    list [trim::trimmed_pass 1 0.5 2.9 0.4 1] [trim::trimmed_pass 1 0.5 3.1 0.4 1] \
        [trim::trimmed_pass 1 0.5 -2.0 -0.6 1] [trim::trimmed_pass 1 0.5 0.0 0.0 0]
} -result {1 0 0 0}

# ngspice results

test staircase-points {three levels give their edges and read times} -body {
    lassign [trim::staircase {0 1 3} {1e-6 2e-6 1e-6} 2e-8] points samples
    list [lmap value $points {format %.3g $value}] [lmap value $samples {format %.3g $value}]
} -result {{0 0 1e-06 0 1.02e-06 1 3e-06 1 3.02e-06 3 4e-06 3} {9.9e-07 2.99e-06 3.99e-06}}

test staircase-falling {a falling level keeps its own edge} -body {
    lassign [trim::staircase {255 0} {5e-6 2e-6} 2e-8] points samples
    lmap value [lrange $points 2 5] {format %.3g $value}
} -result {5e-06 255 5.02e-06 0}

test staircase-short-hold {a hold no longer than its edge fails} -body {
    trim::staircase {0 1} {1e-6 2e-8} 2e-8
} -returnCodes error -match glob -result {*no settled part*}

test staircase-unequal-lists {one hold time short fails} -body {
    trim::staircase {0 1 2} {1e-6 1e-6} 2e-8
} -returnCodes error -match glob -result {*one hold time a level*}

test staircase-garbled {a garbled level fails} -body {
    trim::staircase {0 x} {1e-6 1e-6} 2e-8
} -returnCodes error -match glob -result {*not a number*}

test printed-value {a printed value is read} -body {
    trim::printed {{ngspice 5 -> print v(out)} {v(out) = 1.234000e+00}} v(out)
} -result 1.234000e+00

test printed-missing {a value that was not printed fails} -body {
    trim::printed {{ngspice 5 -> print v(out)} {Error: no such vector}} v(out)
} -returnCodes error -match glob -result {*found 0*}

test printed-twice {a value printed twice is ambiguous and fails} -body {
    trim::printed {{v(out) = 1.0} {v(out) = 1.1}} v(out)
} -returnCodes error -match glob -result {*found 2*}

test printed-garbled {a garbled value fails} -body {
    trim::printed {{v(out) = 1.2.3}} v(out)
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
