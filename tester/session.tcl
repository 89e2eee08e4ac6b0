package provide session 1.0

# One interactive ngspice process a part, driven over a pipe as a tester
# drives its instrument. Each command is followed by an echo of a marker, so
# the answer ends where the marker comes back.

namespace eval session {
    variable marker "@@barrel_trim_done@@"
    variable failure_patterns {
        {^\s*Error}
        {[Ee]rror:}
        {[Tt]imestep too small}
        {[Ss]ingular matrix}
        {simulation\(s\) aborted}
        {[Ii]teration limit reached}
        {[Ss]ource stepping failed}
        {could not find a valid modelname}
        {[Uu]nknown subckt}
    }
}

proc session::open {deck log} {
    set channel [::open "|stdbuf -oL -eL ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    set log_channel [::open $log w]
    set handle [dict create channel $channel log $log_channel]
    set banner [command $handle "set num_threads=1"]
    check $banner "loading the deck"
    return $handle
}

proc session::command {handle text} {
    variable marker
    set channel [dict get $handle channel]
    set log [dict get $handle log]
    puts $log "> $text"
    puts $channel $text
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "session: ngspice ended during '$text'"
        }
        puts $log $line
        if {[string match "*$marker*" $line] && ![string match "*echo $marker*" $line]} {
            break
        }
        lappend lines $line
    }
    flush $log
    return $lines
}

proc session::check {lines what} {
    variable failure_patterns
    foreach line $lines {
        foreach pattern $failure_patterns {
            if {[regexp $pattern $line]} {
                error "session: ngspice failed at $what: $line"
            }
        }
    }
    return $lines
}

# a command whose answer must hold no failure
proc session::run {handle text} {
    return [check [command $handle $text] $text]
}

# an analysis, whose answer must also give the expected number of points
proc session::analyse {handle text points} {
    set lines [run $handle $text]
    set rows {}
    foreach line $lines {
        if {[regexp {No\. of Data Rows\s*:\s*(\d+)} $line -> count]} {
            lappend rows $count
        }
    }
    if {$rows ne [list $points]} {
        error "session: '$text' gave data rows '$rows', not $points"
    }
    return $lines
}

# user and system CPU seconds of the ngspice process so far
proc session::cpu_seconds {handle} {
    set pid [lindex [pid [dict get $handle channel]] 0]
    set channel [::open /proc/$pid/stat r]
    set stat [read $channel]
    ::close $channel
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12]}]
    return [expr {$ticks / 100.0}]
}

proc session::close {handle} {
    set channel [dict get $handle channel]
    puts $channel quit
    flush $channel
    catch {read $channel}
    catch {::close $channel}
    ::close [dict get $handle log]
}
