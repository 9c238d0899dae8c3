#!/usr/bin/env tclsh
# gelcol model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_measure.tcl]

namespace eval bench {
    variable root $::root
    variable tick 50e-9
    variable ts 200
    variable row_ticks
    variable conditional_ticks
    variable reset_ticks
    variable swing 0.4
    variable edge 5e-9

    # Lights in units of saturation, with the index each must reach
    variable frame_lights {0.25 0.8 1.5 3}
    variable frame_indices {0 3 2 3}
    variable dim_lights {0.05 0.1}
    variable dim_indices {0 0}

    # Compares that reset each of them, bit k for compare k
    variable frame_masks {0 8 4 14}
    variable dim_masks {0 0}
}

# Run one ngspice deck in the run folder and return its values
proc bench::spice {name text} {
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return [list $deck $log]
}

# Run decks one at a time
# The sign-off counts a run as one core, so the bench never starts a second
# ngspice beside the first.
proc bench::run_decks {decks} {
    set results [dict create]
    while {[llength $decks] > 0} {
        set running {}
        foreach {name text} [lrange $decks 0 1] {
            lassign [spice $name $text] deck log
            puts "model: running $name"
            flush stdout
            set pipe [open "|ngspice -b -o [list $log] [list $deck] 2>@1" r]
            lappend running $name $pipe $log
        }
        set decks [lrange $decks 2 end]
        foreach {name pipe log} $running {
            read $pipe
            if {[catch {close $pipe} message]} {
                error "model: ngspice failed on $name: $message"
            }
            set errors [measure::log_errors $log]
            if {[llength $errors] > 0} {
                error "model: $name: [lindex $errors 0]"
            }
            dict set results $name [measure::read_values $log]
        }
    }
    return $results
}

# Transient with the shunt for its operating point only
# The shunt on every node lets Newton's method solve the operating point,
# where a node between two off transistors is otherwise singular. The
# transient stops at 1 ns and raises the shunt to 1e30 Ohm, because at 1 TOhm
# it draws charge from every photodiode through the follower's inner gate node.
proc bench::transient {step stop} {
    return "stop when time = 1n\ntran $step $stop\noption rshunt=1e30\nresume"
}

# Control block of a deck: one transient, then its measures
proc bench::control {step stop measures} {
    return "\n.control\n[transient $step $stop]\n[join $measures \n]\n.endc\n.end\n"
}

# Common lines of every deck
# The charge tolerance is cut from its default of 1e-14 C, which the 0.25 fF
# middle node and the photodiode never reach, so that the time step follows
# them. At the default the trapezoidal method left the middle node's preset
# anywhere from 1.4 V to 3.3 V and moved a dark photodiode by up to 6 mV a
# select. The comparator deck keeps the default, which gave the same figures.
proc bench::preamble {title {charge 1e-16}} {
    variable root
    return [join [list $title \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $root benches photodiode.sp]\"" \
        ".option method=trap reltol=1e-4 rshunt=1e12 gmin=1e-15 chgtol=$charge klu" \
        "vvdda vdda 0 {vdd}" \
        "vvddl vddl 0 {vddl}" \
        "iiref vdda iref dc 1u" \
        "vbias_en bias_en 0 {vdd}" \
        "vbias_en_b bias_en_b 0 0" \
        "xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias" \
        ""] \n]
}

# A photodiode with its light
proc bench::photodiode {node current} {
    return "x$node $node 0 gelcol_photodiode\ni$node $node 0 dc $current\n"
}

# Follower gain and offset, and the dark reset level
proc bench::follower_deck {} {
    set text [preamble "gelcol model follower and dark reset level"]
    append text {
* Follower with its photodiode node driven
vpd pd_driven 0 dc 2
xdriven pd_driven col_driven vdda 0 0 vdda vdda 0 gelcol_pixel
xsink_driven col_driven vbn vbc 0 gelcol_sink
ccol_driven col_driven 0 2.2p

* Dark pixel soft-reset once, rdrain low for the first two ticks
xreset pd_reset col_reset vdda creset_reset 0 rdrain_reset vdda 0 gelcol_pixel
xsink_reset col_reset vbn vbc 0 gelcol_sink
ccol_reset col_reset 0 2.2p
vcreset creset_reset 0 pwl(0 0 100n 0 105n {vdd} 1u {vdd} 1.005u 0)
vrdrain rdrain_reset 0 pwl(0 {vdd} 100n {vdd} 105n 0 200n 0 205n {vdd})
}
    append text [photodiode pd_reset 0]
    append text {
.control
dc vpd 0.8 2.9 0.025
wrdata follower.dat v(col_driven)
}
    append text "[transient 5n 1.2u]\n"
    append text {meas tran reset_pd find v(pd_reset) at=1.05u
meas tran reset_col find v(col_reset) at=1.05u
.endc
.end
}
    return $text
}

# Photodiode capacitance against voltage
# The pixel is flushed from a gate above the supply, so that the discharge
# starts above the reset level without a select, whose follower transient
# would move the photodiode for microseconds after the row falls.
proc bench::junction_deck {} {
    set text [preamble "gelcol model photodiode capacitance"]
    append text {
xpixel pd col 0 0 grst vdda vdda 0 gelcol_pixel
xsink col vbn vbc 0 gelcol_sink
ccol col 0 2.2p
vgrst grst 0 pwl(0 {vdd+1} 1u {vdd+1} 1.005u 0)
}
    append text [photodiode pd 5n]
    append text "\n.control\n[transient 5n 9u]\n"
    append text {meas tran start find v(pd) at=1.1u
let level = 0
while level < 17
  let target = start - 0.05 - 0.1 * level
  meas tran crossing when v(pd)=$&target td=1.1u fall=1
  echo "crossing_$&level = $&crossing"
  let level = level + 1
end
.endc
.end
}
    return $text
}

# Hold step, preamplifier kicks, comparator offset and decision delay
# Each operation tracks a driven column, enables the comparator one tick
# before the hold where the sequencer does, strobes and captures.
proc bench::comparator_deck {vref operations} {
    variable tick
    variable edge
    set text [preamble "gelcol model sampler and comparator" 1e-14]
    set column "0 [lindex $operations 0 0]"
    set sample "0 0"
    set enable "0 0"
    set clock "0 0"
    set start [expr {10 * $tick}]
    set index 0
    set measures {}
    foreach operation $operations {
        lassign $operation level enabled long
        set hold [expr {$start + 21 * $tick}]
        set strobe [expr {$start + 22 * $tick}]
        set capture [expr {$start + 24 * $tick}]
        set off [expr {$start + ($long ? 44 : 24) * $tick}]
        append column " [expr {$start - 2 * $tick}] [lindex $column end] [expr {$start - 2 * $tick + $edge}] $level"
        append sample " $start 0 [expr {$start + $edge}] {vdd} $hold {vdd} [expr {$hold + $edge}] 0"
        if {$enabled} {
            set on [expr {$start + 20 * $tick}]
            append enable " $on 0 [expr {$on + $edge}] {vdd} $off {vdd} [expr {$off + $edge}] 0"
        }
        append clock " $strobe 0 [expr {$strobe + $edge}] {vdd} $capture {vdd} [expr {$capture + $edge}] 0"
        lappend measures "meas tran held_$index find v(hold) at=[expr {$capture - 1e-9}]"
        lappend measures "meas tran after_$index find v(hold) at=[expr {$off + 2 * $tick}]"
        lappend measures "meas tran decided_$index find v(decision) at=[expr {$capture - 1e-9}]"
        if {[lindex $operation 3] ne ""} {
            lappend measures "meas tran delay_$index when v(decision)=[expr {$::env(SIGNOFF_VDDL) / 2.0}] td=$strobe cross=1"
        }
        set start [expr {$off + 4 * $tick}]
        incr index
    }
    set stop [expr {$start + 2 * $tick}]
    append text "
* Column driven through the follower's output impedance
vcolumn column_source 0 pwl($column)
rcolumn column_source col 20k
ccol col 0 2.2p
xsample col hold sample sample_b vdda 0 gelcol_sample
xcomparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl 0 gelcol_comparator
cdecision decision 0 5f
vvref vref 0 dc $vref
vsample sample 0 pwl($sample)
bsample_b sample_b 0 v={vdd}-v(sample)
venable comp_en 0 pwl($enable)
benable_b comp_en_b 0 v={vdd}-v(comp_en)
vclock comp_clk 0 pwl($clock)
"
    append text [control 5n $stop $measures]
    return $text
}

# Strobe times of the comparator deck's operations
proc bench::comparator_strobes {operations} {
    variable tick
    set start [expr {10 * $tick}]
    set strobes {}
    foreach operation $operations {
        lappend strobes [expr {$start + 22 * $tick}]
        set start [expr {$start + ([lindex $operation 2] ? 44 : 24) * $tick + 4 * $tick}]
    }
    return $strobes
}

# A short column run on the sequencer's schedule
# Every column has its pixel, sink and loads, and where asked a neighbour
# pixel that is never selected, a sampler and a comparator. The creset lines
# come from 1.2 V sources through the column's shifter and line driver when
# drivers is set, and every other line from a 3.3 V source.
proc bench::column_deck {title columns edges stop measures vref drivers} {
    variable edge
    set text [preamble $title]
    append text "vvref vref 0 dc $vref\n"
    set lines {grst row rdrain sample comp_en comp_clk}
    foreach column $columns {
        if {"creset_[dict get $column line]" ni $lines} {
            lappend lines creset_[dict get $column line] [dict get $column index]
        }
    }
    set loads {grst 9p row 3.5p rdrain 3.5p}
    foreach line [dict keys [dict create {*}[lrange $lines 6 end]]] {
        dict set loads $line 1p
    }
    set sources [lrange $lines 0 5]
    set indices [dict create]
    foreach {line index} [lrange $lines 6 end] {
        lappend sources $line
        dict set indices $line creset$index
    }
    foreach line $sources {
        set edge_name [expr {[dict exists $indices $line] ? [dict get $indices $line] : $line}]
        if {$drivers && [string match creset_* $line]} {
            append text "v${line}_in ${line}_in 0 [measure::pwl $edges $edge_name {vddl} $edge]\n"
            append text "x${line}_shift ${line}_in ${line}_shifted ${line}_shifted_b vddl vdda 0 gelcol_level_shifter\n"
            append text "x${line}_drive ${line}_shifted $line vdda 0 gelcol_creset_driver\n"
        } else {
            append text "v$line $line 0 [measure::pwl $edges $edge_name {vdd} $edge]\n"
            if {$line in {sample comp_en}} {
                append text "b${line}_b ${line}_b 0 v={vdd}-v($line)\n"
            }
        }
        if {[dict exists $loads $line]} {
            append text "c$line $line 0 [dict get $loads $line]\n"
        }
    }

    foreach column $columns {
        set name [dict get $column name]
        set line creset_[dict get $column line]
        append text "\n* Column $name\n"
        append text "xpixel_$name pd_$name col_$name row $line grst rdrain vdda 0 gelcol_pixel\n"
        append text [photodiode pd_$name [dict get $column current]]
        if {[dict get $column neighbour]} {
            append text "xneighbour_$name pd_${name}_neighbour col_$name 0 $line grst vdda vdda 0 gelcol_pixel\n"
            append text [photodiode pd_${name}_neighbour 0]
        }
        append text "xsink_$name col_$name vbn vbc 0 gelcol_sink\n"
        append text "ccol_$name col_$name 0 2.2p\n"
        if {[dict get $column sampler]} {
            append text "xsample_$name col_$name hold_$name sample sample_b vdda 0 gelcol_sample\n"
        }
        if {[dict get $column comparator]} {
            append text "xcomparator_$name hold_$name vref vbp comp_en comp_en_b comp_clk decision_$name vdda vddl 0 gelcol_comparator\n"
            append text "cdecision_$name decision_$name 0 5f\n"
        }
    }
    append text [control 50n $stop $measures]
    return $text
}

# Times the column decks read at, from the sequencer's edges
proc bench::read_times {edges} {
    set captures [measure::edge_times $edges comp_clk 0]
    set tracks [measure::edge_times $edges sample 0]
    set rises [measure::edge_times $edges row 1]
    set falls [measure::edge_times $edges row 0]
    if {[llength $captures] != 5 || [llength $tracks] != 6 || [llength $rises] != 5} {
        error "model: the sequencer's schedule has [llength $captures] captures, [llength $tracks] tracks and [llength $rises] selects"
    }
    # The first edge of each line is its level at the start
    return [dict create captures [lrange $captures 1 end] reset_read [expr {[lindex $tracks end] + 300e-9}] \
        rises $rises falls [lrange $falls 1 end]]
}

# Write the model parameters and the threshold for the Icarus bench
proc bench::write_parameters {path parameters vref} {
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides ".$name\([format %.6e $value]\)"
    }
    set handle [open $path w]
    puts $handle "`define GELCOL_MODEL_PARAMETERS #([join $overrides {, }])"
    puts $handle "`define VREF [format %.6f $vref]"
    close $handle
}

# Read the integration windows from the sequencer's own schedule printer
proc bench::read_schedule {} {
    variable root
    variable ts
    variable row_ticks
    variable conditional_ticks
    variable reset_ticks
    set folder $::env(SIGNOFF_DIR)
    set binary [file join $folder schedule_printer.vvp]
    exec iverilog -g2012 -s gelcol_schedule -Pgelcol_schedule.ROWS=1 -Pgelcol_schedule.COLS=6 \
        -Pgelcol_schedule.SAMPLE_TICKS=$ts -o $binary [file join $root rtl gelcol_schedule.sv] \
        [file join $root rtl gelcol_sequencer.sv] [file join $root rtl gelcol_index_store.sv] 2>@1
    set log [file join $folder schedule_printer.out]
    exec vvp -n $binary +gelcol_schedule > $log 2>@1
    set values [measure::read_values $log]
    if {[measure::number $values ts_ticks] != $ts} {
        error "model: the schedule printer ran at another Ts"
    }
    set row_ticks [expr {int([measure::number $values row_ticks])}]
    set conditional_ticks [expr {int([measure::number $values conditional_ticks])}]
    set reset_ticks [expr {int([measure::number $values reset_sample_ticks])}]
    puts "model: schedule Ts $ts, row reset window $row_ticks, conditional window $conditional_ticks, reset sample $reset_ticks ticks"
}

# Run the model under the sequencer for a list of columns
proc bench::run_model {name columns parameters vref} {
    variable root
    variable ts
    set folder $::env(SIGNOFF_DIR)
    write_parameters [file join $folder gelcol_model_parameters.svh] $parameters $vref
    set list [file join $folder $name.columns]
    set handle [open $list w]
    foreach column $columns {
        lassign $column current mask
        puts $handle "[format %.6e $current] $mask"
    }
    close $handle
    set binary [file join $folder $name.vvp]
    exec iverilog -g2012 -I $folder -Pgelcol_model_bench.COLUMNS=[llength $columns] \
        -Pgelcol_model_bench.SAMPLE_TICKS=$ts -o $binary \
        [file join $root model gelcol_model_bench.sv] [file join $root model gelcol_column_model.sv] \
        [file join $root rtl gelcol_sequencer.sv] [file join $root rtl gelcol_index_store.sv] 2>@1
    set log [file join $folder $name.out]
    exec vvp -n $binary +columns=$list +controls=[file join $folder $name.controls] > $log 2>@1
    return [list [measure::read_columns $log [llength $columns]] \
        [measure::read_controls [file join $folder $name.controls] [llength $columns]]]
}

proc bench::main {} {
    variable tick
    variable ts
    variable row_ticks
    variable conditional_ticks
    variable reset_ticks
    variable swing
    variable frame_lights
    variable frame_indices
    variable dim_lights
    variable dim_indices
    variable frame_masks
    variable dim_masks
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file exists $::env($name)]} {
            error "model: $name is not set or missing"
        }
    }
    cd $::env(SIGNOFF_DIR)
    read_schedule

    # Follower, reset level and photodiode
    set first [run_decks [list follower [follower_deck] junction [junction_deck]]]
    set values [dict get $first follower]
    set reset_pd [measure::number $values reset_pd]
    set reset_col [measure::number $values reset_col]
    set vref [expr {$reset_col - $swing / 2}]
    set pds {}
    set cols {}
    foreach line [split [string trim [read_file follower.dat]] \n] {
        lassign $line pd col
        if {![string is double -strict $pd] || ![string is double -strict $col]} {
            error "model: follower.dat line is garbled: $line"
        }
        if {$pd >= $reset_pd - 0.6 && $pd <= $reset_pd + 0.02} {
            lappend pds $pd
            lappend cols $col
        }
    }
    lassign [measure::fit_line $pds $cols] gain offset
    puts [format "model: follower gain %.4f offset %.4f V, dark reset %.4f V at pd and %.4f V at col" \
        $gain $offset $reset_pd $reset_col]

    set values [dict get $first junction]
    set start [measure::number $values start]
    set levels {}
    set capacitances {}
    for {set level 0} {$level < 16} {incr level} {
        set early [measure::number $values crossing_$level]
        set late [measure::number $values crossing_[expr {$level + 1}]]
        set middle [expr {$start - 0.1 - 0.1 * $level}]
        if {$middle > $reset_pd + 0.1 || $middle < $reset_pd - 0.8} {
            continue
        }
        lappend levels $middle
        lappend capacitances [expr {5e-9 * ($late - $early) / 0.1}]
    }
    puts "model: capacitance [lmap level $levels value $capacitances {format {%.3f V %.2f fF} $level [expr {$value * 1e15}]}]"
    set at [expr {$reset_pd - 0.3}]
    lassign [measure::fit_quadratic $levels $capacitances $at] capacitance slope curve
    puts [format "model: photodiode %.2f fF at %.3f V, slope %.3f fF/V, curve %.3f fF/V2" \
        [expr {$capacitance * 1e15}] $at [expr {$slope * 1e15}] [expr {$curve * 1e15}]]

    # Saturation, the light that moves the column by the swing in the measured span
    set span [measure::span 0 $ts $row_ticks $conditional_ticks $reset_ticks]
    set charge 0.0
    set low [expr {$reset_pd - $swing / $gain}]
    for {set step 0} {$step < 100} {incr step} {
        set level [expr {$low + ($step + 0.5) * ($reset_pd - $low) / 100}]
        set u [expr {$level - $at}]
        set charge [expr {$charge + ($capacitance + $slope * $u + $curve * $u * $u) * ($reset_pd - $low) / 100}]
    }
    set saturation [expr {$charge / ($span * $tick)}]
    puts [format "model: saturation %.4f nA" [expr {$saturation * 1e9}]]

    # Schedule of the column runs, every decision forced
    set frame_columns {}
    foreach light [concat $frame_lights $dim_lights] index [concat $frame_indices $dim_indices] \
            mask [concat $frame_masks $dim_masks] {
        lappend frame_columns [list $light $mask $index]
    }
    # Dark columns for the offsets, lit ones for the select steps and reset levels
    set block_columns {
        {dark_k0 0 0 1 1} {dark_k1 0 2 1 0} {dark_k2 0 4 1 0} {dark_k3 0 8 1 0}
        {dark_every 0 14 1 1} {lit_half 0.5 0 0 0} {lit_full 1.0 0 0 0} {lit_bright 3 14 0 0}
    }
    set forced {}
    foreach column $frame_columns {
        lassign $column light mask
        lappend forced [list [expr {$light * $saturation}] $mask]
    }
    foreach column $block_columns {
        lassign $column name light mask
        lappend forced [list [expr {$light * $saturation}] $mask]
    }
    puts "model: sequencer schedule with forced decisions"
    lassign [run_model schedule $forced {} $vref] unused edges
    set times [read_times $edges]
    set captures [dict get $times captures]
    set reset_read [dict get $times reset_read]
    set rises [dict get $times rises]
    set falls [dict get $times falls]
    set stop [expr {$reset_read + 100e-9}]

    # Transistor reference on the frame's lights
    set columns {}
    set measures {}
    foreach column $frame_columns light [concat $frame_lights $dim_lights] position [lsearch -all $frame_columns *] {
        set name light$position
        lappend columns [dict create name $name current [expr {$light * $saturation}] index $position \
            line mask[lindex $column 1] neighbour 0 sampler 1 comparator 1]
        foreach capture $captures operation {1 2 3 4} {
            lappend measures "meas tran ${name}_sample$operation find v(hold_$name) at=$capture"
            lappend measures "meas tran ${name}_decision$operation find v(decision_$name) at=$capture"
        }
        lappend measures "meas tran ${name}_reset find v(hold_$name) at=$reset_read"
    }
    set reference [column_deck "gelcol model transistor reference" $columns $edges $stop $measures $vref 1]

    # Dark offsets, select steps, reset levels and crosstalk
    set columns {}
    set measures {}
    set position [llength $frame_columns]
    foreach column $block_columns {
        lassign $column name light mask sampler neighbour
        lappend columns [dict create name $name current [expr {$light * $saturation}] index $position \
            line $name neighbour $neighbour sampler $sampler comparator 0]
        if {$sampler} {
            lappend measures "meas tran ${name}_fourth find v(hold_$name) at=[lindex $captures 3]"
            lappend measures "meas tran ${name}_reset find v(hold_$name) at=$reset_read"
        }
        if {$neighbour} {
            lappend measures "meas tran ${name}_neighbour find v(pd_${name}_neighbour) at=[lindex $captures 3]"
        }
        # Only the creset falls with the row high end a reset
        set count 0
        foreach time [measure::edge_times $edges creset$position 0] {
            set selected 0
            foreach rise $rises fall $falls {
                if {$time > $rise && $time < $fall} {
                    set selected 1
                }
            }
            if {$selected} {
                lappend measures "meas tran ${name}_reset_level$count find v(pd_$name) at=[expr {$time + 40e-9}]"
                incr count
            }
        }
        dict set resets $name $count
        if {$mask == 0} {
            foreach cycle {1 2 3 4} {
                set fall [lindex $falls [expr {$cycle - 1}]]
                set rise [lindex $rises $cycle]
                lappend measures "meas tran ${name}_before$cycle find v(pd_$name) at=[expr {$fall - 10e-9}]"
                lappend measures "meas tran ${name}_selected$cycle find v(pd_$name) at=[expr {$rise - 10e-9}]"
                lappend measures "meas tran ${name}_after$cycle find v(pd_$name) at=[expr {$rise + 20.5 * $tick}]"
            }
        }
        incr position
    }
    lappend measures "meas tran floor find v(col_dark_k0) at=[expr {[lindex $rises 1] - 10e-9}]"
    lappend measures "meas tran flush find v(pd_dark_k0) at=[expr {[lindex [measure::edge_times $edges grst 0] end] + 100e-9}]"
    set blocks [column_deck "gelcol model select charge and dark offsets" $columns $edges $stop $measures $vref 0]

    # Sampler and comparator, around the threshold
    set operations {}
    foreach level {0.2 0 -0.2} {
        lappend operations [list [expr {$vref + $level}] 1 0] [list [expr {$vref + $level}] 0 0]
    }
    lappend operations [list [expr {$vref - 0.1}] 1 1]
    foreach overdrive {6 -6 3 -3 1.5 -1.5 0.75 -0.75} {
        lappend operations [list [expr {$vref + $overdrive * 1e-3}] 1 0]
    }
    foreach overdrive {20 -20 20} {
        lappend operations [list [expr {$vref + $overdrive * 1e-3}] 1 0 delay]
    }
    set strobes [comparator_strobes $operations]
    set comparator [comparator_deck $vref $operations]

    set second [run_decks [list reference $reference blocks $blocks comparator $comparator]]

    # Hold step and kicks against the held level
    set values [dict get $second comparator]
    set levels {}
    set steps {}
    set kicks {}
    foreach index {0 2 4} level {0.2 0 -0.2} {
        set enabled [measure::number $values held_$index]
        set plain [measure::number $values held_[expr {$index + 1}]]
        lappend levels [expr {$vref + $level}]
        lappend steps [expr {$plain - $vref - $level}]
        lappend kicks [expr {$enabled - $plain}]
    }
    lassign [measure::fit_line $levels $steps] hold_slope hold_step
    set hold_step [expr {$hold_step + $hold_slope * $vref}]
    lassign [measure::fit_line $levels $kicks] kick_slope kick
    set kick [expr {$kick + $kick_slope * $vref}]
    set turn_off [expr {[measure::number $values after_6] - [measure::number $values held_6]}]
    puts [format "model: hold step %.3f mV at vref, %.4f per V; turn-on kick %.3f mV at vref, %.4f per V; turn-off kick %.3f mV" \
        [expr {$hold_step * 1e3}] $hold_slope [expr {$kick * 1e3}] $kick_slope [expr {$turn_off * 1e3}]]

    # Comparator offset, between the closest decisions of either sign
    set above Inf
    set below -Inf
    set half [expr {$::env(SIGNOFF_VDDL) / 2.0}]
    for {set index 7} {$index < 15} {incr index} {
        set difference [expr {[measure::number $values held_$index] - $vref}]
        if {[measure::number $values decided_$index] > $half} {
            set below [expr {max($below, $difference)}]
        } else {
            set above [expr {min($above, $difference)}]
        }
    }
    if {$below >= $above || $below == -Inf || $above == Inf} {
        error "model: the comparator's decisions do not bracket an offset"
    }
    set comparator_offset [expr {($below + $above) / 2}]
    # Time only the compares whose decision changed, since the latch holds it
    set delays {}
    foreach index {15 16 17} {
        set previous [expr {[measure::number $values decided_[expr {$index - 1}]] > $half}]
        if {([measure::number $values decided_$index] > $half) != $previous} {
            lappend delays [expr {[measure::number $values delay_$index] - [lindex $strobes $index]}]
        }
    }
    if {[llength $delays] < 2} {
        error "model: the comparator changed its decision [llength $delays] times at 20 mV either side"
    }
    set delay [tcl::mathfunc::max {*}$delays]
    puts [format "model: comparator offset %.3f mV, decision %.1f ns after the strobe" \
        [expr {$comparator_offset * 1e3}] [expr {$delay * 1e9}]]

    # Reset level against photocurrent
    set values [dict get $second blocks]
    set currents {}
    set levels {}
    foreach column $block_columns {
        lassign $column name light
        for {set count 0} {$count < [dict get $resets $name]} {incr count} {
            lappend currents [expr {$light * $saturation}]
            lappend levels [measure::number $values ${name}_reset_level$count]
        }
    }
    lassign [measure::fit_line $currents $levels] reset_slope reset_level
    set reset_slope [expr {-$reset_slope}]
    puts [format "model: reset level %.4f V, %.3f mV lower per nA" $reset_level [expr {$reset_slope * 1e-6}]]

    # Charge of each select cycle beyond the dark one, against the signal at
    # its fall and at its rise
    set falling {}
    set rising {}
    set steps {}
    foreach column $block_columns {
        lassign $column name light mask
        if {$mask != 0} {
            continue
        }
        set own_reset [measure::number $values ${name}_reset_level0]
        foreach cycle {1 2 3 4} {
            set fall [lindex $falls [expr {$cycle - 1}]]
            set rise [lindex $rises $cycle]
            # Add back what the light took over the cycle, at the capacitance midway
            set before [measure::number $values ${name}_before$cycle]
            set after [measure::number $values ${name}_after$cycle]
            set u [expr {($before + $after) / 2 - $at}]
            set step [expr {$after - $before + $light * $saturation * ($rise + 20.5 * $tick - $fall + 10e-9)
                / ($capacitance + $slope * $u + $curve * $u * $u)}]
            set falling_signal [expr {$own_reset - $before}]
            set rising_signal [expr {$own_reset - [measure::number $values ${name}_selected$cycle]}]
            if {$name eq "dark_k0"} {
                dict set dark $cycle [list $falling_signal $rising_signal $step]
            }
            lassign [dict get $dark $cycle] dark_falling dark_rising dark_step
            lappend falling [expr {$falling_signal - $dark_falling}]
            lappend rising [expr {$rising_signal - $dark_rising}]
            lappend steps [expr {$step - $dark_step}]
            puts [format "model: %s select %d, signal %.4f V at the fall and %.4f V at the rise, step %.3f mV at pd" \
                $name $cycle $falling_signal $rising_signal [expr {$step * 1e3}]]
        }
    }
    # The signals at the fall and at the rise of one cycle move together, so a
    # fit on both is ill-conditioned. The first cycle after a reset, whose
    # fall comes with no signal, shows the step to follow the signal at the fall.
    lassign [measure::fit_line $falling $steps] deselect_slope unused
    set select_slope 0.0
    puts [format "model: select steps beyond the dark ones, %.3f%% of the signal at the fall and %.3f%% at the rise" \
        [expr {$deselect_slope * 100}] [expr {$select_slope * 100}]]
    set floor [measure::number $values floor]
    set flush [measure::number $values flush]

    # Dark drop of each index, and the host's offset, which adds the turn-on
    # kick that the blocks leave out
    set offsets {}
    set drops {}
    foreach index {0 1 2 3} {
        set drop [expr {[measure::number $values dark_k${index}_reset] - [measure::number $values dark_k${index}_fourth]}]
        lappend drops $drop
        set dark_offset [expr {$drop - ($kick + $kick_slope * ($reset_col - $vref))}]
        lappend offsets $dark_offset
        puts "offset_k${index}_mv = [format %.4f [expr {$dark_offset * 1e3}]]"
    }
    set crosstalk [expr {([measure::number $values dark_every_neighbour]
        - [measure::number $values dark_k0_neighbour]) / 3}]

    set parameters [dict create \
        CAPACITANCE $capacitance CAPACITANCE_SLOPE $slope CAPACITANCE_CURVE $curve CAPACITANCE_AT $at \
        RESET_LEVEL $reset_level RESET_SLOPE $reset_slope FLUSH_LEVEL $flush \
        DESELECT_SLOPE $deselect_slope SELECT_SLOPE $select_slope \
        DARK_DROP1 [lindex $drops 3] DARK_DROP2 [lindex $drops 2] \
        DARK_DROP3 [lindex $drops 1] DARK_DROP4 [lindex $drops 0] \
        FOLLOWER_GAIN $gain FOLLOWER_OFFSET $offset FLOOR_LEVEL $floor \
        HOLD_STEP $hold_step HOLD_SLOPE $hold_slope HOLD_AT $vref \
        TURN_ON_KICK $kick TURN_ON_SLOPE $kick_slope TURN_OFF_KICK $turn_off \
        COMPARATOR_OFFSET $comparator_offset DECISION_DELAY [expr {$delay * 1e9}] \
        CROSSTALK_STEP $crosstalk]

    # Model on the frame's lights and the sweep, deciding for itself
    set lights [concat $frame_lights $dim_lights]
    for {set step 1} {$step <= 80} {incr step} {
        lappend lights [expr {0.05 * $step}]
    }
    set free [lmap light $lights {list [expr {$light * $saturation}] -1}]
    puts "model: model under the sequencer, [llength $lights] columns"
    lassign [run_model model $free $parameters $vref] modelled unused

    # Reconstruct every signal as the host does
    set values [dict get $second reference]
    set schedule [list $ts $row_ticks $conditional_ticks $reset_ticks]
    set model_signals {}
    set reference_signals {}
    set position 0
    foreach light [concat $frame_lights $dim_lights] index [concat $frame_indices $dim_indices] {
        set name light$position
        set decided 0
        foreach operation {1 2 3} {
            if {[measure::number $values ${name}_decision$operation] > $half} {
                set decided $operation
            }
        }
        if {$decided != $index} {
            error "model: the transistor column at $light times saturation decided index $decided, its schedule $index"
        }
        set reference_signal [measure::reconstruct [measure::number $values ${name}_reset] \
            [measure::number $values ${name}_sample4] $index [lindex $offsets $index] {*}$schedule]
        set column [dict get $modelled $position]
        set model_index [dict get $column index]
        set model_signal [measure::reconstruct [dict get $column reset] [lindex [dict get $column samples] 3] \
            $model_index [lindex $offsets $model_index] {*}$schedule]
        lappend reference_signals $reference_signal
        lappend model_signals $model_signal
        puts [format "model: light %.2f index %d model index %d, signal %.4f V transistors, %.4f V model (%+.2f%%), ideal %.4f V" \
            $light $index $model_index $reference_signal $model_signal \
            [expr {100 * ($model_signal - $reference_signal) / $reference_signal}] [expr {$light * $swing}]]
        incr position
    }
    set count [llength $frame_lights]
    lassign [measure::worst_percent [lrange $model_signals 0 $count-1] [lrange $reference_signals 0 $count-1]] worst
    # Judge the never-reset pixel on its own, since it integrates longest and
    # passes the most selects
    set never [lsearch -exact $frame_indices 0]
    lassign [measure::worst_percent [lrange $model_signals $never $never] [lrange $reference_signals $never $never]] quarter
    lassign [measure::worst_difference [lrange $model_signals $count end] [lrange $reference_signals $count end]] dim
    set ideal_dim [lmap light $dim_lights {expr {$light * $swing}}]
    lassign [measure::worst_difference [lrange $reference_signals $count end] $ideal_dim] reference_dim

    # Response curve of the model
    set sweep_lights {}
    set sweep_signals {}
    for {} {$position < [llength $lights]} {incr position} {
        set column [dict get $modelled $position]
        set index [dict get $column index]
        lappend sweep_lights [lindex $lights $position]
        lappend sweep_signals [measure::reconstruct [dict get $column reset] [lindex [dict get $column samples] 3] \
            $index [lindex $offsets $index] {*}$schedule]
    }
    set linearity [measure::linearity $sweep_lights $sweep_signals]

    puts "saturation_na = [format %.5f [expr {$saturation * 1e9}]]"
    puts "vref_v = [format %.5f $vref]"
    puts "reference_dim_error_mv = [format %.4f [expr {1e3 * $reference_dim}]]"
    puts "dim_error_mv = [format %.4f [expr {1e3 * abs($dim)}]]"
    puts "linearity_pct = [format %.4f [expr {abs($linearity)}]]"
    puts "error_pct = [format %.4f [expr {abs($worst)}]]"
    puts "quarter_error_pct = [format %.4f [expr {abs($quarter)}]]"
}

proc bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
