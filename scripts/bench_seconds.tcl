#!/usr/bin/env tclsh
# Bench core-seconds of a sign-off run

namespace eval bench_seconds {}

# Time one run folder, each deck from its file to the last line of its log
# Every deck is one single-threaded ngspice, so its wall time is its core
# time. A command bench leaves several decks in its folder. A command bench
# that runs no deck (the logic and flow benches, one thread each) counts
# from its command file to the last line of its log.
proc bench_seconds::run_seconds {folder} {
    set seconds 0
    set decks [glob -nocomplain -type f -directory $folder *.sp]
    if {[llength $decks] == 0} {
        set command [file join $folder command.log.cmd]
        set log [file join $folder command.log]
        if {![file exists $command]} {
            error "bench_seconds: $folder has no deck"
        }
        if {![file exists $log]} {
            error "bench_seconds: $folder has no command.log"
        }
        set span [expr {[file mtime $log] - [file mtime $command]}]
        if {$span < 0} {
            error "bench_seconds: the command in $folder ends before it starts"
        }
        return $span
    }
    foreach deck $decks {
        set log [file rootname $deck].log
        if {[file tail $deck] eq "cells.sp"} {
            continue
        }
        if {![file exists $log]} {
            error "bench_seconds: $folder has no [file tail $log]"
        }
        set span [expr {[file mtime $log] - [file mtime $deck]}]
        if {$span < 0} {
            error "bench_seconds: [file tail $deck] in $folder ends before it starts"
        }
        incr seconds $span
    }
    return $seconds
}

# Sum every run folder of every bench under a spec folder
proc bench_seconds::tally {spec} {
    if {![file isdirectory $spec]} {
        error "bench_seconds: no folder $spec"
    }
    set totals [dict create]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set runs [glob -nocomplain -type d -directory $bench *]
        if {[llength $runs] == 0} {
            continue
        }
        set seconds 0
        foreach run $runs {
            incr seconds [run_seconds $run]
        }
        dict set totals [file tail $bench] [list [llength $runs] $seconds]
    }
    if {[dict size $totals] == 0} {
        error "bench_seconds: no run folder under $spec"
    }
    return $totals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: bench_seconds.tcl SPEC_FOLDER"
        exit 2
    }
    if {[catch {bench_seconds::tally [lindex $argv 0]} totals]} {
        puts stderr $totals
        exit 1
    }
    set all 0
    puts [format "%-12s %5s %8s" bench runs seconds]
    dict for {bench entry} $totals {
        lassign $entry runs seconds
        puts [format "%-12s %5d %8d" $bench $runs $seconds]
        incr all $seconds
    }
    puts [format "%-12s %5s %8d" total "" $all]
}
