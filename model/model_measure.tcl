# Model bench measurements

namespace eval measure {}

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts run_log.tcl]

# Read every "name = number" line of a log
proc measure::read_values {path} {
    return [run_log::read measure $path]
}

# Fetch one number, refusing a missing or garbled value
proc measure::number {values name} {
    return [expr {double([run_log::number measure $values $name])}]
}

# Find the lines of an ngspice log that void its results
proc measure::log_errors {path} {
    if {![file readable $path]} {
        return [list "cannot read $path"]
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|failed|timestep too small|simulation\(s\) aborted|no such command|unable to open|undefined parameter} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Fit y = slope x + intercept by least squares
proc measure::fit_line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: a line needs two or more points in pairs"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "measure: every point of the line has the same x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Fit y = a + b (x - at) + c (x - at)^2 by least squares
proc measure::fit_quadratic {xs ys at} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "measure: a quadratic needs three or more points in pairs"
    }
    # Normal equations, solved by Cramer's rule
    lassign {0.0 0.0 0.0 0.0 0.0} s0 s1 s2 s3 s4
    lassign {0.0 0.0 0.0} t0 t1 t2
    foreach x $xs y $ys {
        set u [expr {$x - $at}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $u}]
        set s2 [expr {$s2 + $u ** 2}]
        set s3 [expr {$s3 + $u ** 3}]
        set s4 [expr {$s4 + $u ** 4}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $y * $u}]
        set t2 [expr {$t2 + $y * $u ** 2}]
    }
    set det [determinant $s0 $s1 $s2 $s1 $s2 $s3 $s2 $s3 $s4]
    if {abs($det) < 1e-30 * max(1.0, $s4 ** 3)} {
        error "measure: the points do not fix a quadratic"
    }
    set a [expr {[determinant $t0 $s1 $s2 $t1 $s2 $s3 $t2 $s3 $s4] / $det}]
    set b [expr {[determinant $s0 $t0 $s2 $s1 $t1 $s3 $s2 $t2 $s4] / $det}]
    set c [expr {[determinant $s0 $s1 $t0 $s1 $s2 $t1 $s2 $s3 $t2] / $det}]
    return [list $a $b $c]
}

# Fit z = a + b x + c y by least squares
proc measure::fit_plane {xs ys zs} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys] || $count != [llength $zs]} {
        error "measure: a plane needs three or more points in triples"
    }
    lassign {0.0 0.0 0.0 0.0 0.0 0.0} n sx sy sxx sxy syy
    lassign {0.0 0.0 0.0} sz sxz syz
    foreach x $xs y $ys z $zs {
        set n [expr {$n + 1}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        set syy [expr {$syy + $y * $y}]
        set sz [expr {$sz + $z}]
        set sxz [expr {$sxz + $x * $z}]
        set syz [expr {$syz + $y * $z}]
    }
    set det [determinant $n $sx $sy $sx $sxx $sxy $sy $sxy $syy]
    if {abs($det) < 1e-12 * max(1.0, $sxx * $syy * $n)} {
        error "measure: the points do not fix a plane"
    }
    set a [expr {[determinant $sz $sx $sy $sxz $sxx $sxy $syz $sxy $syy] / $det}]
    set b [expr {[determinant $n $sz $sy $sx $sxz $sxy $sy $syz $syy] / $det}]
    set c [expr {[determinant $n $sx $sz $sx $sxx $sxz $sy $sxy $syz] / $det}]
    return [list $a $b $c]
}

proc measure::determinant {a b c d e f g h i} {
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Integration spans that the fourth drop covers, in ticks
# The reset level is held reset_ticks after its reset ends, so the drop
# between it and the fourth sample spans reset_ticks less than the window.
proc measure::span {index ts row_ticks conditional_ticks reset_ticks} {
    if {$index ni {0 1 2 3}} {
        error "measure: $index is not an index"
    }
    if {$index == 0} {
        set span [expr {4.0 * $ts - $row_ticks - $reset_ticks}]
    } else {
        set span [expr {(4.0 - $index) * $ts - $conditional_ticks - $reset_ticks}]
    }
    if {$span <= 0} {
        error "measure: the window of index $index is not positive"
    }
    return $span
}

# Reconstruct the signal of one pixel as the host does
proc measure::reconstruct {reset fourth index offset ts row_ticks conditional_ticks reset_ticks} {
    set full [span 0 $ts $row_ticks $conditional_ticks $reset_ticks]
    set own [span $index $ts $row_ticks $conditional_ticks $reset_ticks]
    return [expr {($reset - $fourth - $offset) * $full / $own}]
}

# Pick the difference of largest magnitude and its position
proc measure::worst_of {differences} {
    set worst 0.0
    set where -1
    foreach difference $differences position [lsearch -all $differences *] {
        if {$where < 0 || abs($difference) > abs($worst)} {
            set worst $difference
            set where $position
        }
    }
    return [list $worst $where]
}

# Check that signals and references pair up
proc measure::paired {signals references} {
    if {[llength $signals] == 0 || [llength $signals] != [llength $references]} {
        error "measure: signals and references must pair up"
    }
}

# Largest difference of a signal from its reference, in percent of the reference
# Returns the signed difference of the worst pair and its position.
proc measure::worst_percent {signals references} {
    paired $signals $references
    set differences {}
    foreach signal $signals reference $references {
        if {$reference == 0} {
            error "measure: a reference signal is zero"
        }
        lappend differences [expr {100.0 * ($signal - $reference) / abs($reference)}]
    }
    return [worst_of $differences]
}

# Largest difference of a signal from its reference, in its own unit
proc measure::worst_difference {signals references} {
    paired $signals $references
    return [worst_of [lmap signal $signals reference $references {expr {$signal - $reference}}]]
}

# Largest deviation from the least-squares line, in percent of full scale
proc measure::linearity {lights signals} {
    if {[llength $lights] < 3} {
        error "measure: a linearity needs three or more points"
    }
    lassign [fit_line $lights $signals] slope intercept
    set full 0.0
    foreach signal $signals {
        set full [expr {max($full, abs($signal))}]
    }
    if {$full == 0} {
        error "measure: every signal of the sweep is zero"
    }
    set worst 0.0
    foreach light $lights signal $signals {
        set deviation [expr {100.0 * ($signal - ($slope * $light + $intercept)) / $full}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

# Read the column lines of a model run
proc measure::read_columns {path count} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set columns [dict create]
    set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    set pattern "^column (\\d+) index (\\d) upper (\\d) samples $number $number $number $number reset $number\$"
    foreach line [split $text \n] {
        if {[regexp $pattern [string trim $line] -> column index upper first second third fourth reset]} {
            dict set columns $column [dict create index $index upper $upper \
                samples [list $first $second $third $fourth] reset $reset]
        }
    }
    for {set column 0} {$column < $count} {incr column} {
        if {![dict exists $columns $column]} {
            error "measure: column $column is missing from $path"
        }
    }
    return $columns
}

# Read the control edges that the sequencer drove in a model run
# Each line holds the time in ps and the levels of grst, row, rdrain, sample,
# comp_en, comp_clk and the creset bits, highest column first.
proc measure::read_controls {path count} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names {grst row rdrain sample comp_en comp_clk}
    set edges [dict create]
    foreach name $names {
        dict set edges $name {}
    }
    for {set column 0} {$column < $count} {incr column} {
        dict set edges creset$column {}
    }
    set previous [dict create]
    foreach line $lines {
        set fields [split [string trim $line]]
        if {[llength $fields] != 8 || ![string is entier -strict [lindex $fields 0]]
                || ![regexp {^[01]{6}$} [join [lrange $fields 1 6] {}]]
                || ![regexp "^\[01\]{$count}\$" [lindex $fields 7]]} {
            error "measure: control line is garbled: $line"
        }
        set time [expr {[lindex $fields 0] * 1e-12}]
        set levels [lrange $fields 1 6]
        set bits [lindex $fields 7]
        for {set column 0} {$column < $count} {incr column} {
            lappend levels [string index $bits [expr {$count - 1 - $column}]]
        }
        foreach name [dict keys $edges] level $levels {
            if {![dict exists $previous $name] || [dict get $previous $name] != $level} {
                dict lappend edges $name [list $time $level]
                dict set previous $name $level
            }
        }
    }
    return $edges
}

# Times at which a control line changes to a level
proc measure::edge_times {edges name level} {
    set times {}
    foreach edge [dict get $edges $name] {
        lassign $edge time value
        if {$value == $level} {
            lappend times $time
        }
    }
    return $times
}

# A PWL source text for one control line, edges of the given length
proc measure::pwl {edges name high edge} {
    if {![string is double -strict $high]} {
        set high "{$high}"
    }
    set points {}
    set level 0
    foreach change [dict get $edges $name] {
        lassign $change time value
        set target [expr {$value ? $high : 0}]
        if {$points eq {}} {
            lappend points 0 $target
        } else {
            lappend points [format %.4e $time] [expr {$level ? $high : 0}] \
                [format %.4e [expr {$time + $edge}]] $target
        }
        set level $value
    }
    return "pwl([join $points { }])"
}
