#!/usr/bin/env tclsh
# Frame score

namespace eval frame {
    variable pixels {00 01 10 11}
    variable final_tolerance 0.020
    variable index_margin 0.025
}

# Read every "name = number" line of a run log
proc frame::read_log {path} {
    if {![file readable $path]} {
        error "frame: cannot read $path"
    }
    set values [dict create]
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $handle
    return $values
}

# Fetch one number, refusing a missing or garbled value
proc frame::number {values name} {
    if {![dict exists $values $name]} {
        error "frame: $name is missing from the run"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "frame: $name is not a number: $value"
    }
    return $value
}

# Walk an ideal pixel through the schedule
# Time is counted in ticks from the sample instant of the row reset, so the
# integration of a row reset starts row_ticks later and sample j is at j*ts.
# The reset level is held reset_ticks after its reset ends, so every measured
# drop, the calibration's too, spans reset_ticks less than its window.
proc frame::expected {light ts row_ticks conditional_ticks reset_ticks vswing} {
    set rate [expr {$light * $vswing / (4.0 * $ts - $row_ticks - $reset_ticks)}]
    set start $row_ticks
    set index 0
    foreach op {1 2 3} {
        if {$rate * ($op * $ts - $start) > $vswing / 2.0} {
            set index $op
            set start [expr {$op * $ts + $conditional_ticks}]
        }
    }
    set final [expr {$rate * (4.0 * $ts - $start - $reset_ticks)}]
    return [list $index $final]
}

# Index that an ideal comparator gives on the held samples
proc frame::ideal_index {samples vref} {
    set index 0
    foreach op {1 2 3} level [lrange $samples 0 2] {
        if {$level < $vref} {
            set index $op
        }
    }
    return $index
}

# Smallest distance of the compared samples from the threshold
proc frame::margin {samples vref} {
    set smallest Inf
    foreach level [lrange $samples 0 2] {
        set distance [expr {abs($level - $vref)}]
        if {$distance < $smallest} {
            set smallest $distance
        }
    }
    return $smallest
}

# Score a frame
proc frame::score {values} {
    variable pixels
    variable final_tolerance
    variable index_margin
    set ts [number $values ts_ticks]
    set row_ticks [number $values row_ticks]
    set conditional_ticks [number $values conditional_ticks]
    set reset_ticks [number $values reset_sample_ticks]
    set vswing [number $values vswing_v]
    set vref [number $values vref_v]
    if {$ts <= 0 || $vswing <= 0} {
        error "frame: schedule or swing is not positive"
    }
    if {[dict exists $values busy_at_end] && [number $values busy_at_end] != 0} {
        error "frame: the sequencer had not finished the frame"
    }

    set correct 0
    set errors 0
    set worst_margin Inf
    set report {}
    foreach pixel $pixels {
        set light [number $values light_$pixel]
        set samples {}
        foreach op {1 2 3 4} {
            lappend samples [number $values sample_${pixel}_$op]
        }
        set reset [number $values reset_$pixel]
        set index [number $values index_$pixel]
        if {$index ni {0 1 2 3 0.0 1.0 2.0 3.0}} {
            error "frame: index_$pixel is not an index: $index"
        }
        set index [expr {int($index)}]

        lassign [expected $light $ts $row_ticks $conditional_ticks $reset_ticks $vswing] want predicted
        set drop [expr {$reset - [lindex $samples 3]}]
        set good [expr {$index == $want && abs($drop - $predicted) <= $final_tolerance}]
        incr correct $good

        set margin [margin $samples $vref]
        set ideal [ideal_index $samples $vref]
        set wrong [expr {$margin >= $index_margin && $ideal != $index}]
        incr errors $wrong
        if {$margin < $worst_margin} {
            set worst_margin $margin
        }
        lappend report [format "pixel %s light %.2f index %d expected %d ideal %d drop %.4f V predicted %.4f V margin %.1f mV %s" \
            $pixel $light $index $want $ideal $drop $predicted [expr {1000.0 * $margin}] [expr {$good ? "correct" : "WRONG"}]]
    }
    return [dict create pixels_correct $correct index_errors $errors \
        index_margin_mv [expr {1000.0 * $worst_margin}] report $report]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: frame_score.tcl RUN_LOG"
        exit 2
    }
    if {[catch {frame::score [frame::read_log $path]} result]} {
        puts stderr $result
        exit 1
    }
    foreach line [dict get $result report] {
        puts $line
    }
    puts "pixels_correct = [dict get $result pixels_correct]"
    puts "index_errors = [dict get $result index_errors]"
    puts [format "index_margin_mv = %.2f" [dict get $result index_margin_mv]]
}
