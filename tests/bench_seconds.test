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

# Keep the scratch folders out of the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gelcol_seconds_[pid]]

test seconds-one-run {a run counts from its deck to its log} -setup {
    set spec [file join $scratch seconds_one]
    make_run $spec frame typical $base [expr {$base + 750}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -result {frame {1 750}}

test seconds-sum {runs of one bench add up and benches stay apart} -setup {
    set spec [file join $scratch seconds_sum]
    make_run $spec offset typical_sample_1 $base [expr {$base + 30}]
    make_run $spec offset typical_sample_2 $base [expr {$base + 45}]
    make_run $spec select slow [expr {$base + 100}] [expr {$base + 112}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -result {offset {2 75} select {1 12}}

test seconds-missing-log {a run folder without its log fails} -setup {
    set spec [file join $scratch seconds_missing]
    set folder [make_run $spec noise fast $base [expr {$base + 5}]]
    file delete [file join $folder run.log]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*has no run.log}

test seconds-no-deck {a run folder without a deck fails} -setup {
    set spec [file join $scratch seconds_no_deck]
    set folder [make_run $spec noise fast $base [expr {$base + 5}]]
    file delete [file join $folder run.sp]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*has no deck}

test seconds-command {every deck of a command bench counts} -setup {
    set spec [file join $scratch seconds_command]
    set folder [make_run $spec model typical $base [expr {$base + 40}]]
    foreach name {follower.sp follower.log} {
        close [open [file join $folder $name] w]
    }
    file mtime [file join $folder follower.sp] $base
    file mtime [file join $folder follower.log] [expr {$base + 25}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -result {model {1 65}}

# Make a run folder of a command bench that runs no deck
proc make_command_run {spec bench run start end} {
    set folder [file join $spec $bench $run]
    file mkdir $folder
    foreach {name stamp} [list command.log.cmd $start command.log $end] {
        close [open [file join $folder $name] w]
        file mtime [file join $folder $name] $stamp
    }
    return $folder
}

test seconds-command-no-deck {a command bench without decks counts from its command to its log} -setup {
    set spec [file join $scratch seconds_command_no_deck]
    make_command_run $spec flow typical $base [expr {$base + 660}]
    make_command_run $spec logic typical $base [expr {$base + 6}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -result {flow {1 660} logic {1 6}}

test seconds-command-no-log {a command bench without its log fails} -setup {
    set spec [file join $scratch seconds_command_no_log]
    set folder [make_command_run $spec flow typical $base [expr {$base + 660}]]
    file delete [file join $folder command.log]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*has no command.log}

test seconds-command-backwards {a command log older than its command fails} -setup {
    set spec [file join $scratch seconds_command_backwards]
    make_command_run $spec logic typical $base [expr {$base - 1}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*ends before it starts}

test seconds-backwards {a log older than its deck fails} -setup {
    set spec [file join $scratch seconds_backwards]
    make_run $spec noise fast $base [expr {$base - 5}]
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*ends before it starts}

test seconds-empty {a folder with no run fails} -setup {
    set spec [file join $scratch seconds_empty]
    file mkdir $spec
} -body {
    bench_seconds::tally $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*no run folder*}
