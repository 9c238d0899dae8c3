# Sequencer schedule tests

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gelcol_sequencer_[pid]]
file mkdir $scratch

foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        error "sequencer tests: $tool is not installed"
    }
}

# Elaborate the schedule printer in Icarus and return its lines, or the error
proc schedule {args} {
    global root scratch
    set overrides [lmap {name value} $args {string cat -Pgelcol_schedule.$name=$value}]
    puts "sequencer: elaborating $args"
    set binary [file join $scratch schedule.vvp]
    file delete $binary
    if {[catch {exec iverilog -g2012 {*}$overrides -o $binary \
            [file join $root rtl gelcol_schedule.sv] [file join $root rtl gelcol_sequencer.sv]} message]} {
        return -code error $message
    }
    set values [dict create]
    foreach line [split [exec vvp -n $binary +gelcol_schedule] \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Elaborate the sequencer in Yosys's read_slang
proc slang {args} {
    global root
    set overrides [lmap {name value} $args {string cat "-G $name=$value"}]
    puts "sequencer: read_slang $args"
    exec yosys -q -p "read_slang --top gelcol_sequencer [join $overrides] \
        [file join $root rtl gelcol_sequencer.sv] [file join $root rtl gelcol_index_store.sv]"
}

# Run the frames bench and return its summary and first-frame capture ticks
proc frames {args} {
    global root scratch
    set overrides [lmap {name value} $args {string cat -Pgelcol_sequencer_frames.$name=$value}]
    puts "sequencer: frames bench $args"
    set binary [file join $scratch frames.vvp]
    file delete $binary
    exec iverilog -g2012 {*}$overrides -o $binary [file join $root tests cases gelcol_sequencer_frames.sv] \
        [file join $root rtl gelcol_sequencer.sv] [file join $root rtl gelcol_index_store.sv] 2>@1
    set output [exec vvp -n $binary]
    set captures [dict create]
    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^(capture_\w+) = (\d+)$} $line -> name value]} {
            dict set captures $name $value
        } elseif {[string match "frames: *" $line]} {
            puts $line
            set summary $line
        }
    }
    return [list $summary $captures]
}

# Two rows at a spacing of 110 need Ts - 110 of at least operation 4's 109
# ticks, preset included, so Ts = 210 overlaps across the frame wrap as well.
test schedule-two-rows {two rows at spacing 110 fail below Ts = 219 and pass from it} -body {
    set failed {}
    foreach ts {200 210 218} {
        if {[catch {schedule SAMPLE_TICKS $ts} message] && [string match "*overlap modulo 4 Ts*" $message]} {
            lappend failed $ts
        }
    }
    list $failed [dict get [schedule SAMPLE_TICKS 219] ts_ticks]
} -result {{200 210 218} 219}

test schedule-long-windows {long conversion windows and three rows at Ts = 220 fail to elaborate} -body {
    lmap set {{SAMPLE_TICKS 200 CONVERT_TICKS 30} {SAMPLE_TICKS 200 RESET_CONVERT_TICKS 26}
              {ROWS 3 SAMPLE_TICKS 220}} {
        catch {schedule {*}$set}
    }
} -result {1 1 1}

test schedule-windows {the windows are 22 and 41 ticks and the capture is tick 28} -body {
    set values [schedule]
    lmap name {ts_ticks conditional_ticks row_ticks reset_sample_ticks capture_tick} {dict get $values $name}
} -result {220 22 41 22 28}

test schedule-one-row {one row needs Ts of at least operation 4 and has one store entry} -body {
    set short [catch {schedule ROWS 1 COLS 6 ROW_SPACING 0 SAMPLE_TICKS 108}]
    set values [schedule ROWS 1 COLS 6 ROW_SPACING 0 SAMPLE_TICKS 109]
    list $short [dict get $values store_depth] [dict get [schedule ROWS 1 COLS 6 SAMPLE_TICKS 200] store_depth]
} -result {1 1 1}

test schedule-words {20 store words fit in an operation and 21 do not} -body {
    set fits [dict get [schedule COLS 20 WORD_COLUMNS 1] store_words]
    set over [catch {schedule COLS 21 WORD_COLUMNS 1} message]
    list $fits $over [string match "*not written before*" $message]
} -result {20 1 1}

# The product runs 481 slots of 340 ticks (17 us) a Ts, rows 4 slots apart,
# so 1920 operations fill 1924 slots of a 32.7 ms frame.
test schedule-product {480 x 640 at 30 frames/s elaborates with 361 entries of 20 words} -body {
    set values [schedule ROWS 480 COLS 640 SAMPLE_TICKS 163540 ROW_SPACING 1360]
    list [dict get $values store_depth] [dict get $values store_words] \
        [expr {[dict get $values period_ticks] * 50e-9 <= 1.0 / 30}]
} -result {361 20 1}

test schedule-slang {read_slang rejects Ts = 200 for two rows and takes the product} -body {
    list [catch {slang SAMPLE_TICKS 200}] [catch {slang ROWS 480 COLS 640 SAMPLE_TICKS 163540 ROW_SPACING 1360}]
} -result {1 0}

test frames-two-rows {three back-to-back frames of two rows read every index and capture where the schedule says} -body {
    lassign [frames] summary captures
    set printed [dict filter [schedule] key capture_row*]
    list $summary [expr {[lsort -stride 2 $captures] eq [lsort -stride 2 $printed]}] [dict size $captures]
} -result {{frames: 2 rows, 2 columns, 3 frames, 6 result words, 0 errors} 1 8}

test frames-entries {eight rows share seven store entries of three words} -body {
    lindex [frames ROWS 8 COLS 5 WORD_COLUMNS 2 SAMPLE_TICKS 990 ROW_SPACING 440] 0
} -result {frames: 8 rows, 5 columns, 3 frames, 72 result words, 0 errors}

test frames-three-rows {three rows at Ts = 330 run and stop} -body {
    lindex [frames ROWS 3 SAMPLE_TICKS 330] 0
} -result {frames: 3 rows, 2 columns, 3 frames, 9 result words, 0 errors}

test frames-long-windows {long conversion windows at a Ts that holds them run and stop} -body {
    list [lindex [frames CONVERT_TICKS 30 SAMPLE_TICKS 240 ROW_SPACING 120] 0] \
        [lindex [frames RESET_CONVERT_TICKS 26 SAMPLE_TICKS 240 ROW_SPACING 120] 0]
} -result {{frames: 2 rows, 2 columns, 3 frames, 6 result words, 0 errors} {frames: 2 rows, 2 columns, 3 frames, 6 result words, 0 errors}}

test frames-one-row {one row of six columns at Ts = 200 runs and stops} -body {
    lindex [frames ROWS 1 COLS 6 SAMPLE_TICKS 200 ROW_SPACING 0] 0
} -result {frames: 1 rows, 6 columns, 3 frames, 3 result words, 0 errors}

# Elaborate the flow's top and return the store sizes that it and its sequencer use
proc store_sizes {args} {
    global root scratch
    set overrides [lmap {name value} $args {string cat -Pstore_depth_check.$name=$value}]
    puts "sequencer: store sizes of the flow's top at $args"
    set binary [file join $scratch store_depth.vvp]
    file delete $binary
    exec iverilog -g2012 {*}$overrides -s store_depth_check -o $binary \
        [file join $root tests cases store_depth_check.sv] [file join $root flow gelcol_logic.sv] \
        [file join $root rtl gelcol_sequencer.sv] [file join $root rtl gelcol_index_store.sv] 2>@1
    set values [dict create]
    foreach line [split [exec vvp -n $binary] \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name {sequencer_depth store_entries sequencer_words store_words} {
        if {![dict exists $values $name]} {
            error "sequencer tests: the store check printed no $name"
        }
    }
    return [list [dict get $values sequencer_depth] [dict get $values store_entries] \
        [dict get $values sequencer_words] [dict get $values store_words]]
}

test sequencer-flow-store {the flow's top sizes its store as the sequencer sizes its entries} -body {
    list [store_sizes] \
        [store_sizes ROWS 8 COLS 40 SAMPLE_TICKS 990 ROW_SPACING 440] \
        [store_sizes ROWS 16 COLS 16 SAMPLE_TICKS 1870 ROW_SPACING 440]
} -result {{2 2 1 1} {7 7 2 2} {13 13 1 1}}

file delete -force $scratch

