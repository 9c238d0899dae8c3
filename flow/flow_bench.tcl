#!/usr/bin/env tclsh
# gelcol flow bench

set source [file dirname [file normalize [info script]]]
source [file join $source flow_report.tcl]

namespace eval bench {
    variable source $::source
    variable platform ihp-sg13g2
    variable corners {slow fast}
    variable options [dict create -rows 2 -cols 2 -sample-ticks 220 -row-spacing 110 -cores 1]
}

# Read the options from the command line
proc bench::arguments {argv} {
    variable options
    if {[llength $argv] % 2 != 0} {
        error "usage: flow_bench.tcl ?-rows N? ?-cols N? ?-sample-ticks N? ?-row-spacing N? ?-cores 1|2?"
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            error "flow: unknown option $name"
        }
        set least [expr {$name eq "-row-spacing" ? 0 : 1}]
        if {![string is integer -strict $value] || $value < $least} {
            error "flow: $name must be a whole number of at least $least, not '$value'"
        }
        dict set options $name $value
    }
    if {[dict get $options -cores] > 2} {
        error "flow: at most 2 cores"
    }
}

# Stop on a file that a step should have written and did not
proc bench::require {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "flow: $path is missing or empty"
    }
}

# Read a file that a step must have written
proc bench::slurp {path} {
    require $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Run a command into a log and echo the lines that match a pattern
proc bench::run {log pattern command} {
    set output [open $log w]
    set pipe [open |[concat $command {2>@1}] r]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp $pattern $line]} {
            puts "flow: $line"
            flush stdout
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        error "flow: [lindex $command 0] failed, see $log"
    }
}

proc bench::main {argv} {
    variable source
    variable platform
    variable corners
    variable options
    arguments $argv

    foreach name {SIGNOFF_DIR FLOW_HOME} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "flow: $name is not set"
        }
    }
    set rows [dict get $options -rows]
    set cols [dict get $options -cols]
    set sample_ticks [dict get $options -sample-ticks]
    set row_spacing [dict get $options -row-spacing]
    set cores [dict get $options -cores]
    set started [clock seconds]

    # Start from an empty work folder
    # A stale result from an earlier size or source would otherwise be reused
    # by make and timed as if it were new.
    set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
    file delete -force $work
    file mkdir $work
    set nickname gelcol_${rows}x${cols}
    set results [file join $work results $platform $nickname base]
    set logs [file join $work logs $platform $nickname base]

    # Run the stock flow up to its final report
    # The GDS stream and the flow's own DRC and LVS are left out, because no
    # figure reads them.
    puts "flow: $rows rows by $cols columns, Ts of $sample_ticks ticks, rows $row_spacing ticks apart, $cores core(s)"
    flush stdout
    cd $work
    run [file join $work make.log] {^Running |^Error|ERROR} [list \
        make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $source config.mk] \
        WORK_HOME=$work NUM_CORES=$cores ROWS=$rows COLS=$cols \
        SAMPLE_TICKS=$sample_ticks ROW_SPACING=$row_spacing \
        [file join $logs 6_report.log] [file join $results 6_final.sdc]]
    foreach name {6_final.odb 6_final.sdc 6_final.spef} {
        require [file join $results $name]
    }

    # Time the routed block at both corners
    set libraries [file join $::env(FLOW_HOME) platforms $platform lib]
    set ::env(GELCOL_SLOW_LIB) [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib]
    set ::env(GELCOL_FAST_LIB) [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]
    set ::env(GELCOL_RESULTS) $results
    set timing_log [file join $work timing.log]
    puts "flow: timing the routed block"
    flush stdout
    run $timing_log {^Error|ERROR|^\[WARNING STA} [list \
        openroad -no_init -exit -threads $cores [file join $source timing.tcl]]
    set slacks [flow_report::slacks [slurp $timing_log] $corners]

    # Count the routing violations
    set violations [flow_report::violations [slurp [file join $logs 5_2_route.json]]]

    puts "flow: took [expr {[clock seconds] - $started}] s"
    puts "setup_slack_ns = [dict get $slacks setup]"
    puts "hold_slack_ns = [dict get $slacks hold]"
    puts "violations = $violations"
}

if {[catch {bench::main $argv} message]} {
    puts stderr $message
    exit 1
}
