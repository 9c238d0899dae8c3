# Frame score tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts frame_score.tcl]
set ideal [frame::read_log [file join $root tests cases frame_ideal.log]]

# Change one value of the ideal frame
proc edited {values args} {
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

# Drop one value of the ideal frame
proc without {values name} {
    dict unset values $name
    return $values
}

test frame-ideal {an ideal frame has four correct pixels and no index error} -body {
    set result [frame::score $ideal]
    list [dict get $result pixels_correct] [dict get $result index_errors]
} -result {4 0}

test frame-expected {the four photocurrents give indices 0, 3, 2 and 3} -body {
    lmap light {0.25 0.8 1.5 3} {lindex [frame::expected $light 200 41 22 22 0.4] 0}
} -result {0 3 2 3}

test frame-exact-window {the k = 3 final drop uses the exact windows, not 4/(4-k)} -body {
    lassign [frame::expected 0.8 200 41 22 22 0.4] index final
    set exact [expr {0.8 * 0.4 * 156.0 / 737.0}]
    set plain [expr {0.8 * 0.4 / 4.0}]
    list $index [expr {abs($final - $exact) < 1e-9}] [expr {abs($final - $plain) > 0.004}]
} -result {3 1 1}

test frame-wrong-index {a wrong index far from the threshold is an index error} -body {
    set result [frame::score [edited $ideal index_01 2]]
    list [dict get $result pixels_correct] [dict get $result index_errors]
} -result {3 1}

test frame-close-compare {a wrong index within 25 mV of the threshold is no index error} -body {
    set result [frame::score [edited $ideal sample_01_3 1.29 index_01 2]]
    list [dict get $result pixels_correct] [dict get $result index_errors]
} -result {3 0}

test frame-double-drop {a final drop twice the prediction fails the pixel} -body {
    set result [frame::score [edited $ideal sample_10_4 [expr {1.5 - 2 * (1.5 - 1.210176)}]]]
    dict get $result pixels_correct
} -result 3

test frame-sign {a final level above the reset level fails the pixel} -body {
    set result [frame::score [edited $ideal sample_00_4 1.6]]
    dict get $result pixels_correct
} -result 3

test frame-tolerance {a reconstructed signal 1% off counts and 3% off does not} -body {
    set drop [expr {1.5 - 1.432266}]
    set near [frame::score [edited $ideal sample_01_4 [expr {1.5 - 1.01 * $drop}]]]
    set far [frame::score [edited $ideal sample_01_4 [expr {1.5 - 1.03 * $drop}]]]
    set low [frame::score [edited $ideal sample_01_4 [expr {1.5 - 0.97 * $drop}]]]
    lmap result [list $near $far $low] {dict get $result pixels_correct}
} -result {4 3 3}

test frame-tolerance-floor {a dim pixel is judged within 1 mV at the column} -body {
    set dim [edited $ideal light_00 0.04 sample_00_1 1.497 sample_00_2 1.494 sample_00_3 1.491]
    set drop [expr {0.04 * 0.4 * 737.0 / 737.0}]
    set near [frame::score [edited $dim sample_00_4 [expr {1.5 - $drop - 0.0008}]]]
    set far [frame::score [edited $dim sample_00_4 [expr {1.5 - $drop - 0.0012}]]]
    list [dict get $near pixels_correct] [dict get $far pixels_correct]
} -result {4 3}

test frame-reconstruct {a final drop is scaled by the exact window ratio} -body {
    list [frame::reconstruct 0.1 0 200 41 22 22] [frame::reconstruct 0.1 3 200 41 22 22] \
        [frame::reconstruct 0.1 2 200 41 22 22]
} -match glob -result {0.1 0.4724358974* 0.2070224719*}

test frame-light-change {the second frame is its own figure} -body {
    set both [frame::score_run $ideal]
    set changed [frame::score_run [edited $ideal changed_index_10 2]]
    list [dict get $both pixels_correct] [dict get $both light_change_correct] \
        [dict get $both index_errors] [dict get $changed pixels_correct] \
        [dict get $changed light_change_correct] [dict get $changed index_errors]
} -result {4 4 0 4 3 1}

test frame-run-margin {the closest compare is taken over both frames in either order} -body {
    set first [frame::score_run [edited $ideal sample_00_1 1.31]]
    set second [frame::score_run [edited $ideal changed_sample_11_1 1.31]]
    list [dict get $first index_margin_mv] [dict get $second index_margin_mv]
} -match glob -result {10.0000000000* 10.0000000000*}

test frame-second-missing {a missing value of the second frame fails} -body {
    frame::score_run [without $ideal changed_sample_10_3]
} -returnCodes error -result {frame: changed_sample_10_3 is missing from the run}

test frame-transition-index {a wrong index in the frame whose light changes counts, and its drop is not judged} -body {
    set wrong [frame::score_run [edited $ideal transition_index_10 3]]
    set drop [frame::score_run [edited $ideal transition_reset_10 2.0]]
    list [dict get $wrong index_errors] [dict get $wrong pixels_correct] \
        [dict get $drop index_errors] [dict get $drop light_change_correct]
} -result {1 4 0 4}

test frame-transition-missing {a missing value of the frame whose light changes fails} -body {
    frame::score_run [without $ideal transition_index_01]
} -returnCodes error -result {frame: transition_index_01 is missing from the run}

test frame-margin-order {the smallest margin is found in either order} -body {
    set vrefs {1.3 1.3 1.3 1.3}
    list [frame::margin {1.35 1.31 1.40 1.0} $vrefs] [frame::margin {1.31 1.35 1.40 1.0} $vrefs]
} -match glob -result {0.0100000000000* 0.0100000000000*}

test frame-margin-strobe {each compare's margin is taken from vref at its own strobe} -body {
    list [format %.4f [frame::margin {1.35 1.31 1.40 1.0} {1.345 1.3 1.3 1.3}]] \
        [format %.4f [frame::margin {1.35 1.31 1.40 1.0} {1.3 1.3 1.3 1.345}]] \
        [frame::ideal_index {1.35 1.31 1.40 1.0} {1.3 1.32 1.3 1.3}]
} -result {0.0050 0.0100 2}

test frame-strobe-index {an index is judged against vref at its row's strobes, not the set value} -body {
    set row0 [frame::score [edited $ideal vref_0_1 1.52]]
    set row1 [frame::score [edited $ideal vref_1_3 1.40]]
    set set_only [frame::score [edited $ideal vref_v 1.52]]
    lmap result [list $row0 $row1 $set_only] {
        list [dict get $result pixels_correct] [dict get $result index_errors]
    }
} -result {{4 1} {4 1} {4 0}}

test frame-strobe-margin {the closest compare is measured from vref at its strobe} -body {
    set row0 [frame::score_run [edited $ideal vref_0_2 1.34]]
    set changed [frame::score_run [edited $ideal changed_vref_0_1 1.28]]
    set other_row [frame::score_run [edited $ideal changed_vref_1_1 1.28]]
    lmap result [list $row0 $changed $other_row] {format %.4f [dict get $result index_margin_mv]}
} -result {13.6770 3.0660 23.0660}

test frame-vref-offset {the largest offset of vref at a strobe is found in either order} -body {
    set first [frame::score_run [edited $ideal vref_0_4 1.3042 vref_1_1 1.2985]]
    set second [frame::score_run [edited $ideal vref_0_4 1.2985 changed_vref_1_1 1.3042]]
    set none [frame::score_run $ideal]
    lmap result [list $first $second $none] {format %.4f [dict get $result vref_offset_mv]}
} -result {4.2000 4.2000 0.0000}

test frame-strobe-missing {a missing vref at a strobe fails in either frame} -body {
    list [catch {frame::score_run [without $ideal vref_1_2]} first] $first \
        [catch {frame::score_run [without $ideal changed_vref_0_4]} second] $second
} -result {1 {frame: vref_1_2 is missing from the run} 1 {frame: changed_vref_0_4 is missing from the run}}

test frame-strobe-garbled {a garbled vref at a strobe fails} -body {
    frame::score [edited $ideal vref_0_3 1.3.1]
} -returnCodes error -result {frame: vref_0_3 is not a number: 1.3.1}

test frame-refused {infinities, NaN, hexadecimal, octal and binary numbers fail} -body {
    lmap value {Inf -inf infinity NaN 0x1F 0o17 0b11 1_3 1,3 {}} {
        catch {frame::number [dict create vref_0_1 $value] vref_0_1}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test frame-plain-numbers {plain decimal numbers pass} -body {
    lmap value {1.3 -0.2 +1 .5 5. 1.25e-03 1E3} {
        frame::number [dict create vref_0_1 $value] vref_0_1
    }
} -result {1.3 -0.2 +1 .5 5. 1.25e-03 1E3}

test frame-late-reset-sample {a reset level held late shortens every measured window} -body {
    list [lindex [frame::expected 3 200 41 22 0 0.4] 1] [lindex [frame::expected 3 200 41 22 22 0.4] 1]
} -match glob -result {0.28142292490* 0.25400271370*}

test frame-missing {a missing value fails} -body {
    frame::score [without $ideal reset_11]
} -returnCodes error -result {frame: reset_11 is missing from the run}

test frame-garbled {a garbled value fails} -body {
    frame::score [edited $ideal sample_00_2 1.4x]
} -returnCodes error -result {frame: sample_00_2 is not a number: 1.4x}

test frame-nan {a value that is not a number fails} -body {
    frame::score [edited $ideal sample_00_2 nan]
} -returnCodes error -result {frame: sample_00_2 is not a number: nan}

test frame-infinite {an infinite value fails} -body {
    frame::score [edited $ideal sample_11_1 Inf]
} -returnCodes error -result {frame: sample_11_1 is not a number: Inf}

test frame-hexadecimal {a hexadecimal value fails} -body {
    frame::score [edited $ideal reset_01 0x1]
} -returnCodes error -result {frame: reset_01 is not a number: 0x1}

test frame-unfinished {a frame that the sequencer had not finished fails} -body {
    frame::score [edited $ideal frame_complete 0]
} -returnCodes error -result {frame: the sequencer had not finished the frame}

test frame-no-log {a missing run log fails} -body {
    frame::read_log [file join $root tests cases no_such.log]
} -returnCodes error -match glob -result {frame: cannot read *}

test frame-command {the command prints the figures} -body {
    exec tclsh [file join $root scripts frame_score.tcl] [file join $root tests cases frame_ideal.log]
} -match glob -result {*row 0 vref at the strobes +0.00 +0.00 +0.00 +0.00 mV from 1.3000 V*
pixels_correct = 4
light_change_correct = 4
index_errors = 0
index_margin_mv = 23.07
vref_offset_mv = 0.00}

test frame-command-infinite {the command fails on an infinite vref at a strobe} -body {
    set handle [file tempfile path frame_infinite.log]
    set log [read [set ideal_handle [open [file join $root tests cases frame_ideal.log]]]]
    close $ideal_handle
    puts $handle [string map {"vref_1_2 = 1.3" "vref_1_2 = inf"} $log]
    close $handle
    set code [catch {exec tclsh [file join $root scripts frame_score.tcl] $path} message]
    file delete $path
    list $code $message
} -match glob -result {1 {frame: vref_1_2 is not a number: inf*}}
