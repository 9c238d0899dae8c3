# Bench core-seconds tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench_seconds.tcl]

# Make a run folder whose deck and log carry the given times
proc make_run {spec bench run start end} {
    set folder [file join $spec $bench $run]
    file mkdir $folder
    foreach {name stamp} [list run.sp $start run.log $end] {
        set handle [open [file join $folder $name] w]
        close $handle
        file mtime [file join $folder $name] $stamp
    }
    return $folder
}

set base 1800000000

test seconds-one-run {a run counts from its deck to its log} -setup {
    set spec [file join [::tcltest::temporaryDirectory] seconds_one]
    make_run $spec frame typical $base [expr {$base + 750}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -result {frame {1 750}}

test seconds-sum {runs of one bench add up and benches stay apart} -setup {
    set spec [file join [::tcltest::temporaryDirectory] seconds_sum]
    make_run $spec offset typical_sample_1 $base [expr {$base + 30}]
    make_run $spec offset typical_sample_2 $base [expr {$base + 45}]
    make_run $spec select slow [expr {$base + 100}] [expr {$base + 112}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -result {offset {2 75} select {1 12}}

test seconds-missing-log {a run folder without its log fails} -setup {
    set spec [file join [::tcltest::temporaryDirectory] seconds_missing]
    set folder [make_run $spec noise fast $base [expr {$base + 5}]]
    file delete [file join $folder run.log]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*has no run.log}

test seconds-backwards {a log older than its deck fails} -setup {
    set spec [file join [::tcltest::temporaryDirectory] seconds_backwards]
    make_run $spec noise fast $base [expr {$base - 5}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*ends before it starts}

test seconds-empty {a folder with no run fails} -setup {
    set spec [file join [::tcltest::temporaryDirectory] seconds_empty]
    file mkdir $spec
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*no run folder*}
