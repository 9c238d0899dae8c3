# Model bench measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_measure.tcl]
set ::scratch_files {}

# Write a scratch file outside the work tree and return its path
proc scratch {name text} {
    set handle [file tempfile path $name]
    puts -nonewline $handle $text
    close $handle
    lappend ::scratch_files $path
    return $path
}

# Round a list of numbers for comparison
proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}f $value}
}

test measure-line {a least-squares line through exact points} -body {
    rounded [measure::fit_line {0 1 2 3} {1 3 5 7}]
} -result {2.000000 1.000000}

test measure-line-short {a line through one point fails} -body {
    measure::fit_line {1} {2}
} -returnCodes error -match glob -result {*two or more points*}

test measure-line-flat {a line whose points share one x fails} -body {
    measure::fit_line {1 1 1} {2 3 4}
} -returnCodes error -match glob -result {*same x*}

test measure-quadratic {a quadratic through exact points about its centre} -body {
    set xs {1.0 1.5 2.0 2.5 3.0}
    set ys [lmap x $xs {expr {4.0 - 2.0 * ($x - 2.0) + 0.5 * ($x - 2.0) ** 2}}]
    rounded [measure::fit_quadratic $xs $ys 2.0]
} -result {4.000000 -2.000000 0.500000}

test measure-span {the k = 3 drop spans 156 ticks and the full one 737} -body {
    list [measure::span 0 200 41 22 22] [measure::span 3 200 41 22 22]
} -result {737.0 156.0}

test measure-span-index {an index outside 0 to 3 fails} -body {
    measure::span 4 200 41 22 22
} -returnCodes error -match glob -result {*not an index*}

test measure-reconstruct {a k = 3 drop scales by 737/156, not by 4} -body {
    set signal [measure::reconstruct 1.5 1.4 3 0.0 200 41 22 22]
    list [format %.6f $signal] [expr {abs($signal - 0.4) > 0.04}]
} -result {0.472436 1}

test measure-reconstruct-offset {the offset of the index comes off the drop before scaling} -body {
    format %.6f [measure::reconstruct 1.5 1.4 2 0.002 200 41 22 22]
} -result 0.202882

test measure-reconstruct-swapped {reset and fourth sample swapped give a negative signal} -body {
    expr {[measure::reconstruct 1.4 1.5 0 0.0 200 41 22 22] < 0}
} -result 1

test measure-worst-percent {the worst of unequal errors, in either order} -body {
    list [rounded [measure::worst_percent {1.01 0.97} {1.0 1.0}] 3] \
        [rounded [measure::worst_percent {0.97 1.01} {1.0 1.0}] 3]
} -result {{-3.000 1.000} {-3.000 0.000}}

test measure-worst-percent-zero {a zero reference fails} -body {
    measure::worst_percent {1.0} {0.0}
} -returnCodes error -match glob -result {*zero*}

test measure-worst-percent-pairs {unpaired lists fail} -body {
    measure::worst_percent {1.0 2.0} {1.0}
} -returnCodes error -match glob -result {*pair up*}

test measure-worst-difference {the worst difference in either order} -body {
    list [rounded [measure::worst_difference {0.0211 0.0398} {0.02 0.04}] 4] \
        [rounded [measure::worst_difference {0.0398 0.0211} {0.04 0.02}] 4]
} -result {{0.0011 0.0000} {0.0011 1.0000}}

test measure-linearity-straight {a straight response has no deviation} -body {
    format %.6f [expr {abs([measure::linearity {1 2 3 4} {0.1 0.2 0.3 0.4}])}]
} -result 0.000000

test measure-linearity-bent {one point 1% of full scale off a line of four} -body {
    # The fit spreads the bend, so the point ends 0.7 of it off the line.
    format %.4f [measure::linearity {1 2 3 4} {1.0 2.0 3.04 4.0}]
} -result 0.7000

test measure-number-garbled {garbled, infinite and hexadecimal figures fail} -body {
    set values [dict create bad abc infinite Inf hex 0x10 missing_not_here 1]
    lmap name {bad infinite hex absent} {catch {measure::number $values $name}}
} -result {1 1 1 1}

test measure-read-columns {column lines of a model run} -body {
    set path [scratch columns.out "column 0 index 3 upper 0 samples 1.2 1.1 1.05 1.0 reset 1.4\ncolumn 1 index 0 upper 1 samples 1.3 1.25 1.2 1.15 reset 1.41\n"]
    set columns [measure::read_columns $path 2]
    list [dict get $columns 0 index] [lindex [dict get $columns 1 samples] 3] [dict get $columns 1 reset]
} -result {3 1.15 1.41}

test measure-read-columns-missing {a column missing from a model run fails} -body {
    set path [scratch columns.out "column 0 index 3 upper 0 samples 1.2 1.1 1.05 1.0 reset 1.4\n"]
    measure::read_columns $path 2
} -returnCodes error -match glob -result {*column 1 is missing*}

test measure-read-columns-garbled {a garbled sample leaves its column missing} -body {
    set path [scratch columns.out "column 0 index 3 upper 0 samples 1.2 nan 1.05 1.0 reset 1.4\n"]
    measure::read_columns $path 1
} -returnCodes error -match glob -result {*column 0 is missing*}

test measure-read-controls {control edges and their PWL source} -body {
    set path [scratch controls.txt "25000 0 0 1 0 0 0 00\n100000 0 1 1 0 0 0 10\n200000 0 0 1 0 0 0 00\n"]
    set edges [measure::read_controls $path 2]
    list [measure::edge_times $edges row 1] [measure::edge_times $edges creset1 1] \
        [measure::edge_times $edges creset0 1] [measure::pwl $edges row vdd 5e-9]
} -result {1e-7 1e-7 {} {pwl(0 0 1.0000e-07 0 1.0500e-07 {vdd} 2.0000e-07 {vdd} 2.0500e-07 0)}}

test measure-read-controls-garbled {a garbled control line fails} -body {
    set path [scratch controls.txt "25000 0 0 1 0 x 0 00\n"]
    measure::read_controls $path 2
} -returnCodes error -match glob -result {*garbled*}

test measure-log-errors {an error line or a failed measure voids a log} -body {
    set clean [scratch clean.log "level = 1.0\n"]
    set broken [scratch broken.log "Error on line 3\n"]
    set failed [scratch failed.log "meas tran level when v(pd)=1 fall=1 failed!\n"]
    list [llength [measure::log_errors $clean]] [llength [measure::log_errors $broken]] \
        [llength [measure::log_errors $failed]] [llength [measure::log_errors /nonexistent/run.log]]
} -result {0 1 1 1}

test measure-plane {a least-squares plane through exact points} -body {
    set xs {0 1 0 1 2}
    set ys {0 0 1 1 3}
    set zs [lmap x $xs y $ys {expr {0.5 - 0.25 * $x + 2.0 * $y}}]
    rounded [measure::fit_plane $xs $ys $zs]
} -result {0.500000 -0.250000 2.000000}

test measure-plane-flat {points on one line do not fix a plane} -body {
    measure::fit_plane {0 1 2} {0 1 2} {1 2 3}
} -returnCodes error -match glob -result {*do not fix a plane*}

# Remove the scratch files
foreach path $::scratch_files {
    file delete $path
}
