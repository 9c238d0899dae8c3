# Logic bench scene and log tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests logic logic_log.tcl]

set ::logic_scratch_files {}

# Write a scratch file outside the work tree and return its path
proc logic_scratch {text} {
    set handle [file tempfile path logic]
    puts -nonewline $handle $text
    close $handle
    lappend ::logic_scratch_files $path
    return $path
}

set header "check frame_lights frame 0 row 0 column 0: index 0 (reset at 0, expected 0) upper 1 (decided 1, expected 1)"

test logic-scene {the committed scene reads into its runs, every entry with eleven fields} -body {
    set scene [logic::read_scene [file join $root tests cases logic_scenes.txt]]
    set sizes {}
    dict for {run entries} $scene {
        foreach entry $entries {
            if {[llength $entry] != 11} {
                error "entry of $run has [llength $entry] fields"
            }
        }
        lappend sizes $run [llength $entries]
    }
    set sizes
} -result {slice 28 sweep 16 long 8 deep 20}

test logic-scene-dashes {a dash reads as -1 for the index and bit and 0 for the tolerance} -body {
    set path [logic_scratch "# comment\n\nsweep reconstruction 0 1 2 0.5 0 0 - - 0 -\n"]
    dict get [logic::read_scene $path] sweep
} -result {{reconstruction 0 1 2 0.5 0 0 -1 -1 0 0}}

test logic-scene-short {a line with a field missing fails} -body {
    logic::read_scene [logic_scratch "slice frame_lights 0 0 0 0.25 0 0 0 1 0\n"]
} -returnCodes error -match glob -result {*not twelve fields*}

test logic-scene-index {an index of 4 fails} -body {
    logic::read_scene [logic_scratch "slice frame_lights 0 0 0 0.25 0 0 4 1 0 2\n"]
} -returnCodes error -match glob -result {*not an index*}

test logic-scene-light {a light written as a word fails} -body {
    logic::read_scene [logic_scratch "slice frame_lights 0 0 0 bright 0 0 0 1 0 2\n"]
} -returnCodes error -match glob -result {*not a light*}

test logic-scene-empty {a scene of comments alone fails} -body {
    logic::read_scene [logic_scratch "# nothing\n"]
} -returnCodes error -match glob -result {*no entries*}

test logic-count {two passes and a failure, with the bench's own count} -body {
    set text "$header PASS\n$header FAIL\ncheck one_row_selected: 0 overlaps PASS\nlogic bench: 3 checks, 1 failed\n"
    logic::count_checks $text 3
} -result {passed 2 failed 1}

test logic-count-garbled {a check line cut before its verdict fails} -body {
    set text "$header PASS\n$header\nlogic bench: 2 checks, 0 failed\n"
    logic::count_checks $text 2
} -returnCodes error -match glob -result {*without a verdict*}

test logic-count-short {fewer checks than entries fail} -body {
    logic::count_checks "$header PASS\nlogic bench: 1 checks, 0 failed\n" 2
} -returnCodes error -match glob -result {*1 checks ran, 2 expected*}

test logic-count-summary {a run that stopped before its summary fails} -body {
    logic::count_checks "$header PASS\n" 1
} -returnCodes error -match glob -result {*no summary*}

test logic-count-disagree {a summary that disagrees with the lines fails} -body {
    logic::count_checks "$header PASS\nlogic bench: 1 checks, 1 failed\n" 1
} -returnCodes error -match glob -result {*counted 1 checks and 1 failures*}

test logic-reset {the reset test's count is read} -body {
    logic::reset_unknowns "reset test: row has 2 unknown of 2 bits after reset\nreset test: 2 unknown of 46 output bits\n"
} -result 2

test logic-reset-missing {a reset test that printed no count fails} -body {
    logic::reset_unknowns "reset test: row has 2 unknown of 2 bits after reset\n"
} -returnCodes error -match glob -result {*printed 0 counts*}

test logic-reset-empty {a reset test that checked no bits fails} -body {
    logic::reset_unknowns "reset test: 0 unknown of 0 output bits\n"
} -returnCodes error -match glob -result {*no output bits*}

test logic-span {the row reset span is 4 Ts less the row reset delay and the reset sample delay} -body {
    logic::row_span "ts_ticks = 220\nspacing_ticks = 110\nrow_ticks = 41\nreset_sample_ticks = 22\n"
} -result 817

test logic-span-missing {a schedule without its reset sample delay fails} -body {
    logic::row_span "ts_ticks = 220\nrow_ticks = 41\n"
} -returnCodes error -match glob -result {*no reset_sample_ticks*}

test logic-span-garbled {a delay that is not a count fails} -body {
    logic::row_span "ts_ticks = 220\nrow_ticks = 4x1\nreset_sample_ticks = 22\n"
} -returnCodes error -match glob -result {*row_ticks is not a count*}

file delete {*}$::logic_scratch_files
