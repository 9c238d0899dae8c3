#!/usr/bin/env tclsh
# Frame score

namespace eval frame {
    variable pixels {00 01 10 11}
    variable frames {{} transition_ changed_}
    variable final_fraction 0.02
    variable final_floor 0.001
    variable index_margin 0.025
}

source [file join [file dirname [file normalize [info script]]] run_log.tcl]

# Read every "name = number" line of a run log
proc frame::read_log {path} {
    return [run_log::read frame $path]
}

# Fetch one number, refusing a missing or garbled value
proc frame::number {values name} {
    return [run_log::number frame $values $name]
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

# Scale a final drop by the exact window ratio
# The spans are the measured ones, each reset_ticks shorter than its window.
proc frame::reconstruct {drop index ts row_ticks conditional_ticks reset_ticks} {
    set full [expr {4.0 * $ts - $row_ticks - $reset_ticks}]
    if {$index == 0} {
        set span $full
    } else {
        set span [expr {(4.0 - $index) * $ts - $conditional_ticks - $reset_ticks}]
    }
    if {$span <= 0} {
        error "frame: window of index $index is not positive"
    }
    return [expr {$drop * $full / $span}]
}

# Read vref at the strobes of one row
proc frame::thresholds {values frame row} {
    lmap op {1 2 3 4} {number $values ${frame}vref_${row}_$op}
}

# Index that an ideal comparator gives on the held samples
# Each compare is judged against vref at its own strobe.
proc frame::ideal_index {samples vrefs} {
    set index 0
    foreach op {1 2 3} level [lrange $samples 0 2] vref [lrange $vrefs 0 2] {
        if {$level < $vref} {
            set index $op
        }
    }
    return $index
}

# Smallest distance of the compared samples from vref at their strobes
proc frame::margin {samples vrefs} {
    set smallest Inf
    foreach level [lrange $samples 0 2] vref [lrange $vrefs 0 2] {
        set distance [expr {abs($level - $vref)}]
        if {$distance < $smallest} {
            set smallest $distance
        }
    }
    return $smallest
}

# Largest distance of vref at the strobes from its set value
proc frame::offset {vrefs vref_set} {
    set largest 0.0
    foreach vref $vrefs {
        set distance [expr {abs($vref - $vref_set)}]
        if {$distance > $largest} {
            set largest $distance
        }
    }
    return $largest
}

# Score one frame of a run
# A pixel is correct when its index is the expected one and its reconstructed
# signal lies within final_fraction of the prediction, or within final_floor
# at the column where that is larger.
proc frame::score {values {frame {}} {judged 1}} {
    variable pixels
    variable final_fraction
    variable final_floor
    variable index_margin
    set ts [number $values ts_ticks]
    set row_ticks [number $values row_ticks]
    set conditional_ticks [number $values conditional_ticks]
    set reset_ticks [number $values reset_sample_ticks]
    set vswing [number $values vswing_v]
    set vref_set [number $values vref_v]
    if {$ts <= 0 || $vswing <= 0} {
        error "frame: schedule or swing is not positive"
    }
    if {[number $values ${frame}frame_complete] != 1} {
        error "frame: the sequencer had not finished the frame"
    }

    set correct 0
    set errors 0
    set worst_margin Inf
    set worst_offset 0.0
    set strobes [dict create]
    set report {}
    foreach row {0 1} {
        set vrefs [thresholds $values $frame $row]
        dict set strobes $row $vrefs
        set worst_offset [expr {max($worst_offset, [offset $vrefs $vref_set])}]
        lappend report [format "%srow %s vref at the strobes %s mV from %.4f V" $frame $row \
            [join [lmap vref $vrefs {format %+.2f [expr {1000.0 * ($vref - $vref_set)}]}]] $vref_set]
    }
    foreach pixel $pixels {
        set vrefs [dict get $strobes [string index $pixel 0]]
        set samples {}
        foreach op {1 2 3 4} {
            lappend samples [number $values ${frame}sample_${pixel}_$op]
        }
        set reset [number $values ${frame}reset_$pixel]
        set index [number $values ${frame}index_$pixel]
        if {$index ni {0 1 2 3 0.0 1.0 2.0 3.0}} {
            error "frame: ${frame}index_$pixel is not an index: $index"
        }
        set index [expr {int($index)}]
        set drop [expr {$reset - [lindex $samples 3]}]
        set margin [margin $samples $vrefs]
        set ideal [ideal_index $samples $vrefs]
        set wrong [expr {$margin >= $index_margin && $ideal != $index}]
        incr errors $wrong
        if {$margin < $worst_margin} {
            set worst_margin $margin
        }
        if {!$judged} {
            lappend report [format "%spixel %s index %d ideal %d drop %.4f V margin %.1f mV, light changed within the frame" \
                $frame $pixel $index $ideal $drop [expr {1000.0 * $margin}]]
            continue
        }

        set light [number $values ${frame}light_$pixel]
        lassign [expected $light $ts $row_ticks $conditional_ticks $reset_ticks $vswing] want predicted
        set signal [reconstruct $drop $want $ts $row_ticks $conditional_ticks $reset_ticks]
        set ideal_signal [reconstruct $predicted $want $ts $row_ticks $conditional_ticks $reset_ticks]
        set floor [reconstruct $final_floor $want $ts $row_ticks $conditional_ticks $reset_ticks]
        set tolerance [expr {max($final_fraction * $ideal_signal, $floor)}]
        set error_pct [expr {100.0 * ($signal - $ideal_signal) / $ideal_signal}]
        set good [expr {$index == $want && abs($signal - $ideal_signal) <= $tolerance}]
        incr correct $good
        lappend report [format "%spixel %s light %.2f index %d expected %d ideal %d drop %.4f V signal %.4f V predicted %.4f V error %+.2f%% margin %.1f mV %s" \
            $frame $pixel $light $index $want $ideal $drop $signal $ideal_signal $error_pct [expr {1000.0 * $margin}] [expr {$good ? "correct" : "WRONG"}]]
    }
    return [dict create pixels_correct $correct index_errors $errors \
        index_margin_mv [expr {1000.0 * $worst_margin}] \
        vref_offset_mv [expr {1000.0 * $worst_offset}] report $report]
}

# Score the three frames of a run
# Every light changes within the second frame, which therefore carries the
# change in its drop and is judged on its indices alone. The third frame has
# every light changed, so it is reported as its own figure. Index errors, the
# closest compare and the largest offset of vref at a strobe cover all three.
proc frame::score_run {values} {
    variable frames
    lassign $frames before during after
    set first [score $values $before]
    set second [score $values $during 0]
    set third [score $values $after]
    set all [list $first $second $third]
    return [dict create \
        pixels_correct [dict get $first pixels_correct] \
        light_change_correct [dict get $third pixels_correct] \
        index_errors [tcl::mathop::+ {*}[lmap frame $all {dict get $frame index_errors}]] \
        index_margin_mv [tcl::mathfunc::min {*}[lmap frame $all {dict get $frame index_margin_mv}]] \
        vref_offset_mv [tcl::mathfunc::max {*}[lmap frame $all {dict get $frame vref_offset_mv}]] \
        report [concat {*}[lmap frame $all {dict get $frame report}]]]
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
    if {[catch {frame::score_run [frame::read_log $path]} result]} {
        puts stderr $result
        exit 1
    }
    foreach line [dict get $result report] {
        puts $line
    }
    puts "pixels_correct = [dict get $result pixels_correct]"
    puts "light_change_correct = [dict get $result light_change_correct]"
    puts "index_errors = [dict get $result index_errors]"
    puts [format "index_margin_mv = %.2f" [dict get $result index_margin_mv]]
    puts [format "vref_offset_mv = %.2f" [dict get $result vref_offset_mv]]
}
