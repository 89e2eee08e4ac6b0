# Writes an extracted cell with every group of parallel MOSFET fingers as one
# instance of mult = m = count, for the macro's benches.
#
# Fingers are parallel when model, w, l, gate and body agree and their drain
# and source join the same two nets in either order. The kit scales each
# instance's mismatch draw by 1/sqrt(l w mult), so one instance of mult = m = N
# keeps the distribution of N separate fingers, while loading cost grows about
# as the square of the instance count. Junction areas and perimeters are summed
# on each net and shared out evenly, so every net keeps its junction total.
# Capacitors, resistors and MIMs pass through unchanged.
#
# With -copies NAME the cell stands for NAME copies of itself, as the array's
# unit does: the .subckt line gets NAME=1, and every device and capacitor
# m = NAME times its own count.

set copies ""
if {[lindex $argv 0] eq "-copies"} {
    set copies [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
lassign $argv extracted target extra
if {$target eq "" || $extra ne "" || ($copies ne "" && ![regexp {^[a-z_]+$} $copies])} {
    puts stderr "usage: tclsh scripts/merge_parallel.tcl ?-copies NAME? EXTRACTED.spice MERGED.spice"
    exit 2
}

set channel [open $extracted r]
set lines [split [read $channel] "\n"]
close $channel

set groups [dict create]
set order {}
set kept {}
set fingers 0
foreach line $lines {
    if {[string match "+*" $line]} {
        puts stderr "merge_parallel: continuation lines are not read: $line"
        exit 1
    }
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match -nocase x* [lindex $words 0]] || ![regexp {^sky130_fd_pr__[np]fet} $model]} {
        lappend kept $line
        continue
    }
    lassign $words name drain gate source body
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            puts stderr "merge_parallel: unread word $word in $line"
            exit 1
        }
        dict set values [string tolower $key] $value
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $values $key]} {
            puts stderr "merge_parallel: no $key in $line"
            exit 1
        }
    }
    if {[dict size $values] != 6} {
        puts stderr "merge_parallel: unexpected parameters in $line"
        exit 1
    }

    # drain and source in name order, their junctions with them
    set junction [list [dict get $values ad] [dict get $values pd] [dict get $values as] [dict get $values ps]]
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        set junction [list [lindex $junction 2] [lindex $junction 3] [lindex $junction 0] [lindex $junction 1]]
    }
    set key [list $model [dict get $values w] [dict get $values l] $drain $gate $source $body]
    if {![dict exists $groups $key]} {
        dict set groups $key [list 0 0.0 0.0 0.0 0.0]
        lappend order $key
    }
    lassign [dict get $groups $key] count ad pd as ps
    lassign $junction fad fpd fas fps
    dict set groups $key [list [incr count] [expr {$ad + $fad}] [expr {$pd + $fpd}] \
        [expr {$as + $fas}] [expr {$ps + $fps}]]
    incr fingers
}

set merged {}
set index 0
foreach key $order {
    lassign $key model w l drain gate source body
    lassign [dict get $groups $key] count ad pd as ps
    set share {}
    foreach total [list $ad $pd $as $ps] { lappend share [format %.6g [expr {$total / $count}]] }
    lassign $share ad pd as ps
    set multiplicity $count
    if {$copies ne ""} { set multiplicity "{$copies*$count}" }
    lappend merged "Xm$index $drain $gate $source $body $model ad=$ad pd=$pd as=$as ps=$ps w=$w l=$l mult=$multiplicity m=$multiplicity"
    incr index
}

# the devices go where the first one stood, before the .ends line
set output {}
set placed 0
set subckts 0
foreach line $kept {
    if {$copies ne ""} {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            append line " $copies=1"
            incr subckts
        } elseif {[regexp -nocase {^c\S*\s+\S+\s+\S+\s+\S+$} $line]} {
            append line " m={$copies}"
        } elseif {[regexp -nocase {^[a-z]} $line] && ![regexp -nocase {^\.ends} $line]} {
            puts stderr "merge_parallel: -copies cannot scale $line"
            exit 1
        }
    }
    if {!$placed && [regexp -nocase {^\.ends} $line]} {
        lappend output {*}$merged
        set placed 1
    }
    lappend output $line
}
if {!$placed} {
    puts stderr "merge_parallel: no .ends line in $extracted"
    exit 1
}
if {$copies ne "" && $subckts != 1} {
    puts stderr "merge_parallel: -copies needs exactly one .subckt in $extracted"
    exit 1
}
set header "* [file tail $extracted] with parallel fingers merged by scripts/merge_parallel.tcl: $fingers fingers as [llength $merged] instances"
set channel [open $target w]
puts $channel [join [linsert $output 0 $header] "\n"]
close $channel
puts "merge_parallel: $fingers fingers as [llength $merged] instances in $target"
