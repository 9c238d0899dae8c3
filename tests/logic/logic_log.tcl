# Logic bench scenes and logs

namespace eval logic {}

# Read the scene table into a dict of runs, each a list of entries
# An entry is the check's name and ten numbers, with - read as -1 for the
# index and upper-half bit and as 0 for the tolerance, which the bench takes
# as unchecked.
proc logic::read_scene {path} {
    if {![file readable $path]} {
        error "logic: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set scene [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 12} {
            error "logic: $path line $number has not twelve fields: $line"
        }
        lassign $line run check frame row column light step_op step_light index upper near tolerance
        if {![regexp {^[a-z_]+$} $run] || ![regexp {^[a-z_]+$} $check]} {
            error "logic: $path line $number names a run or check outside a-z and _: $line"
        }
        foreach name {frame row column step_op near} {
            if {![string is digit -strict [set $name]]} {
                error "logic: $path line $number: $name is not a count: [set $name]"
            }
        }
        foreach name {light step_light} {
            if {![regexp {^[0-9]+(\.[0-9]+)?$} [set $name]]} {
                error "logic: $path line $number: $name is not a light: [set $name]"
            }
        }
        if {$index eq "-"} {
            set index -1
        } elseif {$index ni {0 1 2 3}} {
            error "logic: $path line $number: $index is not an index"
        }
        if {$upper eq "-"} {
            set upper -1
        } elseif {$upper ni {0 1}} {
            error "logic: $path line $number: $upper is not an upper-half bit"
        }
        if {$tolerance eq "-"} {
            set tolerance 0
        } elseif {![regexp {^[0-9]+(\.[0-9]+)?$} $tolerance] || $tolerance == 0} {
            error "logic: $path line $number: $tolerance is not a tolerance"
        }
        if {$step_op > 3 || $near > 4 || $frame > 7} {
            error "logic: $path line $number: step after operation $step_op, compare $near or frame $frame is out of range"
        }
        dict lappend scene $run [list $check $frame $row $column $light $step_op $step_light $index $upper $near $tolerance]
    }
    if {[dict size $scene] == 0} {
        error "logic: $path holds no entries"
    }
    return $scene
}

# Write one run's entries for the bench
proc logic::write_entries {path entries} {
    set handle [open $path w]
    foreach entry $entries {
        puts $handle [join $entry " "]
    }
    close $handle
}

# Count the checks of a bench log
# Every check line must end in PASS or FAIL, the bench's own count must
# agree, and a run must report exactly the checks it was given.
proc logic::count_checks {text expected} {
    set passed 0
    set failed 0
    set summary {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "check *" $line]} {
            switch -- [lindex [split $line] end] {
                PASS {incr passed}
                FAIL {incr failed}
                default {error "logic: check line without a verdict: $line"}
            }
        } elseif {[regexp {^logic bench: (\d+) checks, (\d+) failed$} $line -> total failures]} {
            set summary [list $total $failures]
        }
    }
    if {$summary eq {}} {
        error "logic: the bench printed no summary"
    }
    if {$summary ne [list [expr {$passed + $failed}] $failed]} {
        error "logic: the bench counted [lindex $summary 0] checks and [lindex $summary 1] failures, its lines $passed passes and $failed failures"
    }
    if {$passed + $failed != $expected} {
        error "logic: [expr {$passed + $failed}] checks ran, $expected expected"
    }
    return [dict create passed $passed failed $failed]
}

# Read the reset test's count of unknown output bits
proc logic::reset_unknowns {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^reset test: (\d+) unknown of (\d+) output bits$} [string trim $line] -> unknown bits]} {
            lappend found [list $unknown $bits]
        }
    }
    if {[llength $found] != 1} {
        error "logic: the reset test printed [llength $found] counts, one expected"
    }
    lassign [lindex $found 0] unknown bits
    if {$bits == 0} {
        error "logic: the reset test checked no output bits"
    }
    return $unknown
}

# Span of a never-reset pixel's drop, from the sequencer's printed schedule
# The drop runs from the row reset's end to the fourth hold, less the ticks
# by which the reset sample trails the next row reset.
proc logic::row_span {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name {ts_ticks row_ticks reset_sample_ticks} {
        if {![dict exists $values $name]} {
            error "logic: the sequencer's schedule has no $name"
        }
        if {![string is digit -strict [dict get $values $name]]} {
            error "logic: the sequencer's $name is not a count: [dict get $values $name]"
        }
    }
    set span [expr {4 * [dict get $values ts_ticks] - [dict get $values row_ticks]
        - [dict get $values reset_sample_ticks]}]
    if {$span <= 0} {
        error "logic: the sequencer's schedule gives a row reset span of $span ticks"
    }
    return $span
}
