#!/usr/bin/env tclsh
# gelcol logic bench

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests logic logic_log.tcl]

namespace eval bench {
    variable root $::root
    variable here [file join $::root tests logic]
    variable scene [file join $::root tests cases logic_scenes.txt]
    variable parameters [file join $::root tests cases]

    # Sequencer sizes and schedules of the runs
    # The deep run has five rows and four store entries, at a spacing of four
    # operation slots of 110 ticks and Ts of five slots, as the product's 480
    # rows run at a spacing of 4 slots and Ts of 481. The long run's windows
    # are those that hung the first sequencer, at a spacing and Ts that leave
    # room for them.
    variable runs {
        slice {ROWS 2 COLUMNS 6 SAMPLE_TICKS 220 ROW_SPACING 110}
        sweep {ROWS 2 COLUMNS 8 WORD_COLUMNS 3 SAMPLE_TICKS 220 ROW_SPACING 110}
        long {ROWS 2 COLUMNS 2 SAMPLE_TICKS 260 ROW_SPACING 130 CONVERT_TICKS 30 RESET_CONVERT_TICKS 26}
        deep {ROWS 5 COLUMNS 2 SAMPLE_TICKS 550 ROW_SPACING 440}
    }

    # A schedule whose operations clash across the frame wrap, which must not elaborate
    variable clash {ROWS 2 COLUMNS 2 SAMPLE_TICKS 200 ROW_SPACING 110}

    variable sources {
        rtl/gelcol_sequencer.sv
        rtl/gelcol_index_store.sv
        model/gelcol_column_model.sv
    }
}

# Run a tool in the run folder and return what it printed
proc bench::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set text [read_file $log]
        error "logic: [file tail [lindex $args 0]] failed: $message\n$text"
    }
    return [read_file $log]
}

proc bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::source_paths {} {
    variable root
    variable sources
    return [lmap path $sources {file join $root $path}]
}

# Compile the logic bench at one size
proc bench::build {name sizes} {
    variable here
    variable parameters
    set folder $::env(SIGNOFF_DIR)
    set options {}
    dict for {parameter value} $sizes {
        lappend options -Pgelcol_logic_bench.$parameter=$value
    }
    set binary [file join $folder $name.vvp]
    set log [file join $folder $name.build]
    set failed [catch {exec iverilog -g2012 -I $parameters {*}$options -o $binary \
        [file join $here gelcol_logic_bench.sv] {*}[source_paths] > $log 2>@1} message]
    return [list $failed $binary [read_file $log] $message]
}

# Build and run one size of the logic bench on its scene entries
proc bench::run_scene {name sizes entries} {
    set folder $::env(SIGNOFF_DIR)
    set list [file join $folder $name.scene]
    logic::write_entries $list $entries
    puts "logic: building $name ($sizes)"
    flush stdout
    lassign [build $name $sizes] failed binary text message
    if {$failed} {
        error "logic: iverilog failed on $name: $message\n$text"
    }

    # Take the row reset's span from the sequencer's own schedule
    set text [run [file join $folder $name.schedule] vvp -n $binary +gelcol_schedule +schedule_only +scene=$list]
    set span [logic::row_span $text]
    puts "logic: running $name, [llength $entries] entries, row reset span $span ticks"
    flush stdout
    set text [run [file join $folder $name.out] vvp -n $binary +scene=$list +row_span=$span]
    foreach line [split $text \n] {
        if {[string match "check *" $line]} {
            puts "  $line"
        }
    }
    return [logic::count_checks $text [expr {[llength $entries] + 2}]]
}

# Check that a clashing schedule fails to elaborate, for the right reason
proc bench::run_clash {} {
    variable clash
    puts "logic: building a clashing schedule ($clash)"
    flush stdout
    lassign [build clash $clash] failed binary text message
    set refused [expr {$failed && [regexp {gelcol_sequencer: [^\n]*overlap} $text]}]
    if {$failed && !$refused} {
        error "logic: the clashing schedule failed to build for another reason: $message\n$text"
    }
    puts "check schedule_clash: [expr {$refused ? "refused at elaboration PASS" : "built FAIL"}]"
    return [expr {!$refused}]
}

# Build and run the reset test
proc bench::run_reset {} {
    variable here
    set folder $::env(SIGNOFF_DIR)
    set binary [file join $folder reset.vvp]
    puts "logic: reset test"
    flush stdout
    run [file join $folder reset.build] iverilog -g2012 -o $binary \
        [file join $here gelcol_reset_test.sv] {*}[source_paths]
    set text [run [file join $folder reset.out] vvp -n $binary]
    foreach line [split [string trim $text] \n] {
        puts "  $line"
    }
    return [logic::reset_unknowns $text]
}

proc bench::main {} {
    variable runs
    variable scene
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "logic: SIGNOFF_DIR is not set or is not a folder"
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic: $tool is not on the path"
        }
    }
    set entries [logic::read_scene $scene]
    foreach name [dict keys $entries] {
        if {![dict exists $runs $name]} {
            error "logic: the scene names a run $name that the bench does not define"
        }
    }

    set failures 0
    dict for {name sizes} $runs {
        if {![dict exists $entries $name]} {
            error "logic: the scene has no entries for the run $name"
        }
        set counts [run_scene $name $sizes [dict get $entries $name]]
        incr failures [dict get $counts failed]
    }
    incr failures [run_clash]
    set unknowns [run_reset]

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
