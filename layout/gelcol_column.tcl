# gelcol column layout

set out ../gds
set pitch 0.52

set track_order {}

# Lanes of the nets that run from leaf to leaf, kept free in every leaf
set shared {vss 0 hold 2 grst 3 col 10 creset_shifted 34 creset 35 vddl 36 vdda 37}

proc lane_x {index} {
    global pitch
    return [expr {0.38 + $index * $pitch}]
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Draw a via with 0.05 um of metal beyond it on every side
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_at {name x y layer} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

proc terminal {instance name} {
    goto $instance/$name
    return [lrange [box values] 0 1]
}

# Start a leaf cell
proc leaf {name} {
    global leaf_name rows stubs row_count
    load $name
    box values 0 0 0 0
    set leaf_name $name
    set row_count 0
    array unset rows
    array unset stubs
}

# Set a strip's via off centre, away from the gate, on a Metal2 tab that
# reaches further out, and return where the stub rises
proc strip_tab {strip_x side center_y} {
    set via_x [expr {$strip_x + $side * 0.12}]
    rect metal1 [expr {$via_x - 0.12}] [expr {$center_y - 0.15}] [expr {$via_x + 0.12}] [expr {$center_y + 0.15}]
    rect metal2 [expr {$via_x - 0.105}] [expr {$center_y - 0.15}] [expr {$via_x + 0.105}] [expr {$center_y + 0.15}]
    rect via1 [expr {$via_x - 0.1}] [expr {$center_y - 0.1}] [expr {$via_x + 0.1}] [expr {$center_y + 0.1}]
    rect metal2 [expr {min($strip_x + $side * 0.555, $via_x)}] [expr {$center_y - 0.15}] [expr {max($strip_x + $side * 0.555, $via_x)}] [expr {$center_y + 0.15}]
    return [list [expr {$strip_x + $side * 0.45}] $center_y]
}

# Place one device with its lower-left corner at x y, its size being the
# schematic's, with w the total over nf fingers
proc device {name type w l nf row x y nets} {
    global rows stubs
    box position $x $y
    set finger_w [expr {$w / double($nf)}]
    set options [list w $finger_w l $l nf $nf m 1 guard 1]

    # Below 0.5 um the generator's vias land too close together, so the
    # strips and the gate get their own
    set gate_via [expr {$finger_w >= 0.5}]
    if {!$gate_via} {
        lappend options viagate 0 viasrc 0 viadrn 0
    }
    magic::gencell sg13g2::sg13_hv_$type $name {*}$options

    # Read strip and gate positions from the device labels
    if {$nf == 1} {
        lassign [terminal $name D] first_x center_y
        lassign [terminal $name S] second_x
        set gates [list [terminal $name G]]
    } else {
        lassign [terminal $name D0] first_x center_y
        lassign [terminal $name S1] second_x
        set gates {}
        for {set finger 0} {$finger < $nf} {incr finger} {
            lappend gates [terminal $name G$finger]
        }
    }
    lassign [terminal $name B] center_x bottom
    set top [expr {2 * $center_y - $bottom}]
    set right [expr {2 * $center_x - $x}]
    set strip_pitch [expr {$second_x - $first_x}]
    set last_x [expr {$first_x + $nf * $strip_pitch}]

    # Record the strip stubs, which rise to the channel above the row
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set net [dict get $nets [expr {$strip % 2 ? "S" : "D"}]]
        set strip_x [expr {$first_x + $strip * $strip_pitch}]
        if {$gate_via} {
            lappend stubs(up,$row,$net) [list $strip_x $center_y]
            continue
        }

        # Set the strip via off centre, away from the gate
        set side [expr {$strip == 0 ? -1 : 1}]
        lappend stubs(up,$row,$net) [strip_tab $strip_x $side $center_y]
    }

    # Record the gate stubs from the lower pads, and lengthen each unused
    # upper pad, which the generator leaves under the Metal2 minimum area
    foreach gate $gates {
        lassign $gate gate_x gate_top
        set gate_bottom [expr {2 * $center_y - $gate_top}]
        if {$gate_via} {
            lappend stubs(down,$row,[dict get $nets G]) [list $gate_x $gate_bottom gate]
            rect metal2 [expr {$gate_x - 0.11}] [expr {$gate_top - 0.1}] [expr {$gate_x + 0.11}] [expr {$gate_top + 0.5}]
        } else {
            foreach pad_y [list $gate_top $gate_bottom] {
                rect metal1 [expr {$gate_x - 0.22}] [expr {$pad_y - 0.105}] [expr {$gate_x + 0.22}] [expr {$pad_y + 0.105}]
            }
            rect via1 [expr {$gate_x - 0.1}] [expr {$gate_bottom - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_bottom + 0.1}]
            lappend stubs(down,$row,[dict get $nets G]) [list $gate_x [expr {$gate_bottom + 0.15}] gate]
        }
    }
    lappend stubs(down,$row,[dict get $nets B]) [list [expr {$x + 0.12}] $bottom body]

    # Widen the outer strips of a narrow device away from its gate, to
    # reach the Metal1 and Metal2 minimum areas
    if {$gate_via && $nf == 1 && $w < 0.8} {
        set inner [expr {$x + 0.27}]
        rect metal1 [expr {max($first_x - 0.24, $inner)}] [expr {$center_y - 0.16}] [expr {$first_x - 0.02}] [expr {$center_y + 0.16}]
        rect metal2 [expr {$first_x - 0.55}] [expr {$center_y - 0.12}] [expr {$first_x - 0.05}] [expr {$center_y + 0.12}]
        set inner [expr {$right - 0.27}]
        rect metal1 [expr {$last_x + 0.02}] [expr {$center_y - 0.16}] [expr {min($last_x + 0.24, $inner)}] [expr {$center_y + 0.16}]
        rect metal2 [expr {$last_x + 0.05}] [expr {$center_y - 0.12}] [expr {$last_x + 0.55}] [expr {$center_y + 0.12}]
    }

    if {![info exists rows(top,$row)] || $top > $rows(top,$row)} {
        set rows(top,$row) $top
    }
    if {![info exists rows(bottom,$row)] || $bottom < $rows(bottom,$row)} {
        set rows(bottom,$row) $bottom
    }
}

# Draw the M4-M5 stack of the pixel by hand, because the generator contacts
# every strip. Both gates share one uncontacted diffusion 0.25 um long (the
# Gat.b1 minimum), so the middle node carries no metal. The shapes follow the
# generator's two-finger HV NMOS with its guard ring, in units of 0.01 um,
# from the gate length and the width.
proc stack_shapes {w l} {
    set top [expr {59 + $w}]
    set left_gate [expr {70 + $l}]
    set right_gate [expr {95 + $l}]
    set strip [expr {95 + 2 * $l}]
    set ring [expr {150 + 2 * $l}]
    set ring_top [expr {$top + 44}]
    set contact_end [expr {$ring - 16}]
    return [list \
        pwell [list [list -46 -46 [expr {$ring + 61}] [expr {$top + 105}]]] \
        hvnmos [list [list 70 59 $left_gate $top] [list $right_gate 59 $strip $top]] \
        hvndiff [list [list 36 59 70 66] [list 36 66 43 [expr {$top - 7}]] [list 59 66 70 [expr {$top - 7}]] \
            [list 36 [expr {$top - 7}] 70 $top] [list $left_gate 59 $right_gate $top] \
            [list $strip 59 [expr {$strip + 34}] 66] [list $strip 66 [expr {$strip + 11}] [expr {$top - 7}]] \
            [list [expr {$strip + 27}] 66 [expr {$strip + 34}] [expr {$top - 7}]] \
            [list $strip [expr {$top - 7}] [expr {$strip + 34}] $top]] \
        hvndiffc [list [list 43 66 59 [expr {$top - 7}]] [list [expr {$strip + 11}] 66 [expr {$strip + 27}] [expr {$top - 7}]]] \
        hvpsubdiff [list [list -15 [expr {$ring_top + 23}] [expr {$ring + 30}] [expr {$ring_top + 30}]] \
            [list -15 [expr {$ring_top + 7}] 31 [expr {$ring_top + 23}]] \
            [list $contact_end [expr {$ring_top + 7}] [expr {$ring + 30}] [expr {$ring_top + 23}]] \
            [list -15 $ring_top [expr {$ring + 30}] [expr {$ring_top + 7}]] \
            [list -15 [expr {$ring_top - 16}] 15 $ring_top] [list -15 31 -8 [expr {$ring_top - 16}]] \
            [list 8 31 15 [expr {$ring_top - 16}]] [list $ring [expr {$ring_top - 16}] [expr {$ring + 30}] $ring_top] \
            [list $ring 31 [expr {$ring + 7}] [expr {$ring_top - 16}]] \
            [list [expr {$ring + 23}] 31 [expr {$ring + 30}] [expr {$ring_top - 16}]] \
            [list $ring 15 [expr {$ring + 30}] 31] [list -15 15 15 31] [list -15 8 [expr {$ring + 30}] 15] \
            [list -15 -8 31 8] [list $contact_end -8 [expr {$ring + 30}] 8] [list -15 -15 [expr {$ring + 30}] -8]] \
        hvpsubdiffcont [list [list 31 [expr {$ring_top + 7}] $contact_end [expr {$ring_top + 23}]] \
            [list -8 31 8 [expr {$ring_top - 16}]] [list [expr {$ring + 7}] 31 [expr {$ring + 23}] [expr {$ring_top - 16}]] \
            [list 31 -8 $contact_end 8]] \
        poly [concat [gate_poly 70 $left_gate $top] [gate_poly $right_gate $strip $top]] \
        polycont [list [list 77 [expr {$top + 14}] [expr {$left_gate - 7}] [expr {$top + 30}]] \
            [list [expr {$right_gate + 7}] [expr {$top + 14}] [expr {$strip - 7}] [expr {$top + 30}]] \
            [list 77 29 [expr {$left_gate - 7}] 45] [list [expr {$right_gate + 7}] 29 [expr {$strip - 7}] 45]] \
        metal1 [list [list -8 [expr {$ring_top + 7}] 31 [expr {$ring_top + 23}]] \
            [list $contact_end [expr {$ring_top + 7}] [expr {$ring + 23}] [expr {$ring_top + 23}]] \
            [list -8 [expr {$ring_top - 16}] 8 [expr {$ring_top + 7}]] \
            [list [expr {$ring + 7}] [expr {$ring_top - 16}] [expr {$ring + 23}] [expr {$ring_top + 7}]] \
            [list -8 8 8 31] [list [expr {$ring + 7}] 8 [expr {$ring + 23}] 31] [list -8 -8 31 8] \
            [list $contact_end -8 [expr {$ring + 23}] 8] \
            [list 38 66 43 [expr {$top - 7}]] [list 59 66 64 [expr {$top - 7}]] \
            [list [expr {$strip + 6}] 66 [expr {$strip + 11}] [expr {$top - 7}]] \
            [list [expr {$strip + 27}] 66 [expr {$strip + 32}] [expr {$top - 7}]]]]
}

# Poly of one gate, with a contact pad above and below the diffusion
proc gate_poly {x0 x1 top} {
    set shapes {}
    foreach {pad_low pad_high} [list [expr {$top + 14}] [expr {$top + 30}] 29 45] {
        lappend shapes [list $x0 [expr {$pad_high}] $x1 [expr {$pad_high + 7}]] \
            [list $x0 $pad_low [expr {$x0 + 7}] $pad_high] [list [expr {$x1 - 7}] $pad_low $x1 $pad_high] \
            [list $x0 [expr {$pad_low - 7}] $x1 $pad_low]
    }
    lappend shapes [list $x0 $top $x1 [expr {$top + 7}]] [list $x0 45 $x1 59]
    return $shapes
}

proc stack {row x y w l nets} {
    global rows stubs
    set width [expr {round($w * 100)}]
    set length [expr {round($l * 100)}]
    foreach {layer shapes} [stack_shapes $width $length] {
        foreach shape $shapes {
            lassign $shape x0 y0 x1 y1
            rect $layer [expr {$x + $x0 / 100.0}] [expr {$y + $y0 / 100.0}] [expr {$x + $x1 / 100.0}] [expr {$y + $y1 / 100.0}]
        }
    }

    # Outer strips, each through an off-centre via to a Metal2 tab
    set center_y [expr {$y + (59 + $width / 2.0) / 100.0}]
    set right_x [expr {$x + (114 + 2 * $length) / 100.0}]
    foreach {strip_x side net} [list [expr {$x + 0.51}] -1 D $right_x 1 D2] {
        lappend stubs(up,$row,[dict get $nets $net]) [strip_tab $strip_x $side $center_y]
    }

    # Gates from their lower pads, both pads widened to the Metal1 minimum area
    set top_pad [expr {$y + (81 + $width) / 100.0}]
    set bottom_pad [expr {$y + 0.37}]
    foreach {gate_x net} [list [expr {$x + (70 + $length / 2.0) / 100.0}] G [expr {$x + (95 + 1.5 * $length) / 100.0}] G2] {
        foreach pad_y [list $top_pad $bottom_pad] {
            rect metal1 [expr {$gate_x - 0.23}] [expr {$pad_y - 0.105}] [expr {$gate_x + 0.23}] [expr {$pad_y + 0.105}]
        }
        rect via1 [expr {$gate_x - 0.1}] [expr {$bottom_pad - 0.1}] [expr {$gate_x + 0.1}] [expr {$bottom_pad + 0.1}]
        lappend stubs(down,$row,[dict get $nets $net]) [list $gate_x [expr {$bottom_pad + 0.15}] gate]
    }
    lappend stubs(down,$row,[dict get $nets B]) [list [expr {$x + 0.12}] $y body]

    set top [expr {$y + (118 + $width) / 100.0}]
    if {![info exists rows(top,$row)] || $top > $rows(top,$row)} {
        set rows(top,$row) $top
    }
    if {![info exists rows(bottom,$row)] || $y < $rows(bottom,$row)} {
        set rows(bottom,$row) $y
    }
}

# Place a row of devices above the last one, leaving room for the tracks
# of the channel between them
proc row {specs {lowest 0}} {
    global rows row_count pitch
    set index $row_count
    set down {}
    set up {}
    foreach spec $specs {
        set nets [lindex $spec 6]
        if {[lindex $spec 1] eq "stack"} {
            lappend down [dict get $nets G] [dict get $nets G2] [dict get $nets B]
            lappend up [dict get $nets D] [dict get $nets D2]
            continue
        }
        lappend down [dict get $nets G] [dict get $nets B]
        lappend up [dict get $nets D] [dict get $nets S]
    }
    set down [llength [lsort -unique $down]]
    set up [llength [lsort -unique $up]]
    if {$index == 0} {
        set y [expr {0.4 + 0.95 + ($down - 1) * $pitch}]
    } else {
        set below [expr {$index - 1}]
        set y [expr {$rows(top,$below) + 0.45 + ($rows(up,$below) - 1) * $pitch + 0.6 + 0.95 + ($down - 1) * $pitch}]
    }
    set y [expr {max($y, $lowest)}]
    foreach spec $specs {
        lassign $spec name type w l nf x nets
        if {$type eq "stack"} {
            stack $index $x $y $w $l $nets
            continue
        }
        device $name $type $w $l $nf $index $x $y $nets
    }
    set rows(up,$index) $up
    incr row_count
    return [expr {ceil(($rows(top,$index) + 0.45 + ($up - 1) * $pitch + 0.45) * 10) / 10.0}]
}

# Rise from source and drain strips to a Metal4 track
proc draw_up_stubs {stubs y} {
    foreach stub $stubs {
        lassign $stub x y0
        rect metal2 [expr {$x - 0.105}] [expr {$y0 - 0.15}] [expr {$x + 0.105}] [expr {$y0 + 0.15}]
        rect metal3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
        rect metal3 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y
        via via3 metal3 metal4 $x $y
    }
}

# Fall from gates and guard rings to a Metal3 track
proc draw_down_stubs {stubs y} {
    foreach stub $stubs {
        lassign $stub x y0 kind
        if {$kind eq "body"} {
            # Tap the guard ring through a Metal1 tab below its corner
            rect metal1 [expr {$x - 0.15}] [expr {$y0 - 0.5}] [expr {$x + 0.15}] [expr {$y0 + 0.08}]
            set y0 [expr {$y0 - 0.3}]
            via via1 metal1 metal2 $x $y0
        }
        rect metal2 [expr {$x - 0.11}] $y [expr {$x + 0.11}] $y0
        via via2 metal2 metal3 $x $y
    }
}

# List every ordering of a channel's nets
proc permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] {
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}

# Order the tracks of one channel so that both nets of every pair present
# see the same neighbours over the same length, a mirrored net counting as
# its partner. Channels without a pair keep the order by name.
proc balanced_order {spans partners {direction up}} {
    set names [lsort [dict keys $spans]]
    set pairs {}
    foreach net $names {
        if {[dict exists $partners $net]} {
            set other [dict get $partners $net]
            if {$net < $other && [dict exists $spans $other]} {
                lappend pairs $net $other
            }
        }
    }
    if {$pairs eq "" || [llength $names] > 8} {
        global track_order
        set listed {}
        set preferred [expr {[dict exists $track_order $direction] ? [dict get $track_order $direction] : {}}]
        foreach net $preferred {
            if {$net in $names} {
                lappend listed $net
            }
        }
        foreach net $names {
            if {$net ni $listed} {
                lappend listed $net
            }
        }
        return $listed
    }

    # Weigh coupling by overlap, falling off with the track distance. A
    # supply counts half, because it only loads a net and injects nothing.
    set weights {0 1.0 0.1 0.02}
    set overlap {}
    foreach first $names {
        lassign [dict get $spans $first] a0 a1
        foreach second $names {
            lassign [dict get $spans $second] b0 b1
            dict set overlap $first,$second [expr {max(0.0, min($a1, $b1) - max($a0, $b0))}]
        }
    }

    set best {}
    set best_cost 0
    foreach order [permutations $names] {
        set cost 0.0
        foreach {first second} $pairs {
            set first_at [lsearch -exact $order $first]
            set second_at [lsearch -exact $order $second]
            foreach other $names {
                if {$other eq $first || $other eq $second} continue
                set mirror $other
                if {[dict exists $partners $other] && [dict exists $spans [dict get $partners $other]]} {
                    set mirror [dict get $partners $other]
                }
                set gap [expr {abs([lsearch -exact $order $other] - $first_at)}]
                set weight [expr {$gap < 4 ? [lindex $weights $gap] : 0.0}]
                set near [expr {$weight * [dict get $overlap $first,$other]}]
                set gap [expr {abs([lsearch -exact $order $mirror] - $second_at)}]
                set weight [expr {$gap < 4 ? [lindex $weights $gap] : 0.0}]
                set far [expr {$weight * [dict get $overlap $second,$mirror]}]
                set scale [expr {$other in {vss vdda vddl} ? 0.5 : 1.0}]
                set cost [expr {$cost + $scale * abs($near - $far)}]
            }
        }
        if {$best eq "" || $cost < $best_cost - 1e-9} {
            set best $order
            set best_cost $cost
        }
    }
    return $best
}

# Draw the stubs and tracks of every net, then join the tracks of each net
# with a Metal5 trunk on its lane. A port is labelled on its trunk, which
# runs over the whole leaf (full), up to its top edge (up), over its own
# tracks only (local), or is drawn apart (none). A port may name its lane,
# and so may an inner net, which gets no label.
# Each net of a differential pair takes the lane given, and both trunks
# get the same length so that the two nets carry equal wiring. Tracks in a
# channel that holds a pair are ordered for balance, not by name. A leaf that
# no shared net crosses may open their lanes, and may keep lanes empty.
proc wire {height ports {pairs {}} {open {}} {empty {}}} {
    global stubs rows shared pitch leaf_name port_at
    set tracks {}

    # Gather one track a net in each channel
    foreach key [lsort [array names stubs]] {
        lassign [split $key ,] direction row net
        set xs {}
        foreach stub $stubs($key) {
            lappend xs [lindex $stub 0]
        }
        set layer [expr {$direction eq "up" ? "metal4" : "metal3"}]
        lappend tracks [list $direction $row $net 0 $layer $xs]
    }

    # Choose a lane for every port and for every net on more than one track
    set used $empty
    foreach {net index} $shared {
        if {$index ni $open} {
            lappend used $index
        }
    }
    foreach {net spec} $ports {
        lassign $spec span index
        set spans($net) $span
        if {$index ne ""} {
            set lanes($net) $index
        } elseif {[dict exists $shared $net]} {
            set lanes($net) [dict get $shared $net]
        }
    }
    foreach {first first_lane second second_lane} $pairs {
        set lanes($first) $first_lane
        set lanes($second) $second_lane
        set partner($first) $second
        set partner($second) $first
    }
    foreach net [array names lanes] {
        lappend used $lanes($net)
    }
    set nets {}
    foreach track $tracks {
        lappend nets [lindex $track 2]
    }
    foreach net [lsort -unique $nets] {
        if {[info exists lanes($net)]} continue
        if {![info exists spans($net)] && [llength [lsearch -all -exact $nets $net]] < 2} continue
        set xs {}
        foreach track $tracks {
            if {[lindex $track 2] eq $net} {
                lappend xs {*}[lindex $track 5]
            }
        }
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best -1
        for {set index 0} {$index < 38} {incr index} {
            if {$index in $used} continue
            if {$best < 0 || abs([lane_x $index] - $middle) < abs([lane_x $best] - $middle)} {
                set best $index
            }
        }
        if {$best < 0} {
            puts "ERROR: $leaf_name has no lane left for $net"
        }
        lappend used $best
        set lanes($net) $best
    }

    # Order each channel, then draw the stubs to their tracks
    set channels {}
    foreach track $tracks {
        lappend channels [lrange $track 0 1]
    }
    set placed {}
    foreach channel [lsort -unique $channels] {
        lassign $channel direction row
        set members {}
        foreach track $tracks {
            if {[lrange $track 0 1] eq $channel} {
                lappend members $track
            }
        }
        set extents {}
        foreach track $members {
            set xs [lindex $track 5]
            set net [lindex $track 2]
            if {[info exists lanes($net)]} {
                lappend xs [lane_x $lanes($net)]
            }
            dict set extents $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set order [balanced_order $extents [array get partner] $direction]

        set count 0
        foreach net $order {
            set track [lsearch -inline -index 2 -exact $members $net]
            if {$direction eq "up"} {
                set y [expr {$rows(top,$row) + 0.45 + $count * $pitch}]
                draw_up_stubs $stubs(up,$row,$net) $y
            } else {
                set y [expr {$rows(bottom,$row) - 0.95 - $count * $pitch}]
                draw_down_stubs $stubs(down,$row,$net) $y
            }
            lappend placed [lreplace $track 3 3 $y]
            incr count
        }
    }
    set tracks $placed

    # Tracks, each long enough to meet its lane
    foreach track $tracks {
        lassign $track direction row net y layer xs
        if {[info exists lanes($net)]} {
            set x [lane_x $lanes($net)]
            lappend xs $x
            if {$layer eq "metal3"} {
                via via3 metal3 metal4 $x $y
                rect metal4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
            }
            via via4 metal4 metal5 $x $y
            lappend ends($net) $y
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x0 + 0.6)}]
        rect $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }

    # Trunks
    foreach net [lsort [array names lanes]] {
        set x [lane_x $lanes($net)]
        set span [expr {[info exists spans($net)] ? $spans($net) : "local"}]
        if {$span eq "none"} continue
        set reach $ends($net)
        if {[info exists partner($net)]} {
            lappend reach {*}$ends($partner($net))
        }
        set low [expr {[tcl::mathfunc::min {*}$reach] - 0.5}]
        set high [expr {[tcl::mathfunc::max {*}$reach] + 0.5}]
        switch $span {
            full {set low 0; set high $height}
            up {set high $height}
        }
        rect metal5 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        if {[info exists spans($net)] && $span ne "inner"} {
            set y [expr {$span eq "local" ? $low + 0.2 : ($low + $high) / 2.0}]
            label_at $net $x $y metal5
            set port_at($leaf_name,$net) [list $x $y]
        }
    }
    puts "$leaf_name: [llength $tracks] tracks, [array size lanes] lanes, height $height um"
}

# Carry a lane across the capacitor on a TopMetal1 strap, from a TopVia1
# below the capacitor to one above it
proc strap {index bottom top low high} {
    set x [lane_x $index]
    foreach y [list $low $high] {
        rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
    rect metal6 [expr {$x - 0.82}] [expr {$low - 0.82}] [expr {$x + 0.82}] [expr {$high + 0.82}]
    rect metal5 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $low
    rect metal5 [expr {$x - 0.15}] $high [expr {$x + 0.15}] $top
}

# Drop a lane to Metal4 under the capacitor, whose bottom plate fills the
# column width on Metal5
proc bypass {index bottom top low high} {
    set x [lane_x $index]
    rect metal5 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $low
    rect metal5 [expr {$x - 0.15}] $high [expr {$x + 0.15}] $top
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    via via4 metal4 metal5 $x $low
    via via4 metal4 metal5 $x $high
}

proc finish {height} {
    global leaf_name out heights
    set heights($leaf_name) $height
    gds write $out/$leaf_name.gds
}

# Pixel
# The select device sits next to the col lane and every photodiode device
# away from it. Above the devices col takes the lowest track and pd the
# last but one, because a local trunk past the last track would reach the
# next pixel. Below them pd takes the track nearest the devices.
leaf gelcol_pixel
set height [row {
    {xm3 nmos 1 0.5 1 3.5 {D src G row S col B vss}}
    {xm2 nmos 1 0.5 1 6.0 {D vdda G pd S src B vss}}
    {xm1 nmos 0.5 0.5 1 8.5 {D vdda G grst S pd B vss}}
    {xm45 stack 0.3 0.45 2 11.0 {D pd G row G2 creset D2 rdrain B vss}}
}]
set track_order {up {col src rdrain pd vdda} down {pd grst row creset vss}}
wire $height {vss full vdda full col full grst full creset full pd local row local rdrain local}
set track_order {}
finish $height

# Sample and hold
leaf gelcol_sample
set plate_bottom 2.5
box position 0.3 $plate_bottom
magic::gencell sg13g2::cap_cmim xc1 w 18.2 l 18.2

# Keep the vias that pass the capacitor 1.2 um off its 19.4 um plate
set under_plate [expr {$plate_bottom - 1.3}]
set over_plate [expr {$plate_bottom + 19.4 + 1.2}]
row {
    {xm1 nmos 0.3 0.45 1 2.0 {D hold G sample S col B vss}}
} [expr {$over_plate + 3.4}]
set height [row {
    {xm2 pmos 0.7 0.45 1 2.0 {D hold G sample_b S col B vdda}}
}]
wire $height {vss full col up hold none sample local sample_b local vdda none}
strap [dict get $shared hold] 0 $height $under_plate $over_plate
bypass [dict get $shared vdda] 0 $height $under_plate $over_plate
foreach net {hold vdda} {
    set x [lane_x [dict get $shared $net]]
    label_at $net $x 0.6 metal5
    set port_at(gelcol_sample,$net) [list $x 0.6]
}
finish $height

# Comparator, from the output inverter up to the input pair and tail
leaf gelcol_comparator
row {
    {xm41 pmos 4 0.5 1 9.0 {D decision G below_b S vddl B vddl}}
}
row {
    {xm34 pmos 1 0.5 1 2.8 {D below G below_b S vdda B vdda}}
    {xm37 pmos 1 0.5 1 5.3 {D below_b G clear_b S vdda B vdda}}
    {xm38 pmos 1 0.5 1 7.8 {D below_b G below S vdda B vdda}}
    {xm18 pmos 0.5 6 1 10.3 {D latch_tail G comp_en_b S vdda B vdda}}
}
row {
    {xm29 pmos 1 0.5 1 2.8 {D clear_b G out_a S vdda B vdda}}
    {xm14 pmos 1 0.5 1 5.3 {D strobe_b G comp_clk S vdda B vdda}}
    {xm15 pmos 1 0.5 1 7.8 {D strobe_b G comp_en S vdda B vdda}}
    {xm4 pmos 1 0.5 1 10.3 {D dummy G comp_en_b S vdda B vdda}}
    {xm33 pmos 1 0.5 1 12.8 {D below G set_b S vdda B vdda}}
    {xm31 pmos 1 0.5 1 15.3 {D vdda G out_b S set_b B vdda}}
}
row {
    {xm35 nmos 1 0.5 1 2.8 {D below G set_b S set_mid B vss}}
    {xm36 nmos 1 0.5 1 5.3 {D set_mid G below_b S vss B vss}}
    {xm39 nmos 1 0.5 1 12.8 {D below_b G clear_b S clear_mid B vss}}
    {xm40 nmos 1 0.5 1 15.3 {D clear_mid G below S vss B vss}}
}
row {
    {xm30 nmos 1 0.5 1 2.8 {D clear_b G out_a S vss B vss}}
    {xm16 nmos 1 0.5 1 5.3 {D strobe_b G comp_clk S nand_mid B vss}}
    {xm17 nmos 1 0.5 1 7.8 {D nand_mid G comp_en S vss B vss}}
    {xm5 nmos 0.5 0.5 1 10.3 {D dummy G comp_en_b S vss B vss}}
    {xm42 nmos 1 0.5 1 12.8 {D decision G below_b S vss B vss}}
    {xm32 nmos 1 0.5 1 15.3 {D vss G out_b S set_b B vss}}
}
row {
    {xm19 pmos 8 0.5 2 3.0 {D side_a G pre_a S latch_tail B vdda}}
    {xm21 pmos 4 0.5 1 6.9 {D out_a G out_b S side_a B vdda}}
    {xm22 pmos 4 0.5 1 11.2 {D side_b G out_a S out_b B vdda}}
    {xm20 pmos 8 0.5 2 13.7 {D side_b G pre_b S latch_tail B vdda}}
}
row {
    {xm27 nmos 1 0.5 1 2.8 {D side_a G strobe_b S vss B vss}}
    {xm25 nmos 1 0.5 1 5.3 {D out_a G strobe_b S vss B vss}}
    {xm23 nmos 2 0.5 1 7.8 {D out_a G out_b S vss B vss}}
    {xm24 nmos 2 0.5 1 10.3 {D vss G out_a S out_b B vss}}
    {xm26 nmos 1 0.5 1 12.8 {D vss G strobe_b S out_b B vss}}
    {xm28 nmos 1 0.5 1 15.3 {D vss G strobe_b S side_b B vss}}
}
row {
    {xm12 nmos 1 16 1 1.3 {D pre_a G vdda S vss B vss}}
}
row {
    {xm13 nmos 1 16 1 1.3 {D vss G vdda S pre_b B vss}}
}
row {
    {xm10 pmos 2 1 1 5.5 {D pre_a G vss S drain_a B drain_a}}
    {xm11 pmos 2 1 1 12.1 {D drain_b G vss S pre_b B drain_b}}
}
row {
    {xdummy_left pmos 7 0.5 1 2.8 {D vdda G vdda S vdda B vdda}}
    {xm6 pmos 7 0.5 1 5.3 {D drain_a G hold S common B vdda}}
    {xm8 pmos 7 0.5 1 7.8 {D drain_b G vref S common B vdda}}
    {xm9 pmos 7 0.5 1 10.3 {D common G vref S drain_b B vdda}}
    {xm7 pmos 7 0.5 1 12.8 {D common G hold S drain_a B vdda}}
    {xdummy_right pmos 7 0.5 1 15.3 {D vdda G vdda S vdda B vdda}}
}
set height [row {
    {xm1 pmos 24 2 4 1.3 {D tail G vbp S vdda B vdda}}
    {xm2 pmos 2 0.5 1 12.8 {D common G comp_en_b S tail B vdda}}
    {xm3 pmos 6 2 1 15.3 {D dummy G vbp S dummy B vdda}}
}]
# Keep the lanes within three pitches of each latch output free of trunks
# that run beside it (vbp on 27 stays above its end). The set-reset latch
# and decision trunks go to lanes 1, 3 and 34, two pitches or more from
# clear_b and set_b, because near the middle they loaded one latch output
# only. Lanes 1 and 3 flank hold, whose trunk starts far above theirs.
# Lanes at equal distance from the two outputs carry trunks of similar
# length (comp_en_b and dummy, comp_en and comp_clk).
wire $height {
    vss full vdda full vddl full hold up vref {local 35} vbp {local 27}
    comp_en_b {local 16} comp_en {local 17} comp_clk {local 20} decision {local 34}
    tail {inner 15} strobe_b {inner 18} latch_tail {inner 19} dummy {inner 21} common {inner 22}
    below {inner 1} below_b {inner 3}
} {
    drain_a 8 drain_b 29 pre_a 7 pre_b 30 side_a 6 side_b 31 out_a 12 out_b 25 clear_b 5 set_b 32
} {3 10 34 35} {4 9 10 11 13 14 23 24 26 28 33}
finish $height

# Level shifter
leaf gelcol_level_shifter
row {
    {xmn0 nmos 1 0.45 1 1.5 {D in_b G in S vss B vss}}
    {xmn1 nmos 2 0.45 1 4.0 {D out_b G in S vss B vss}}
    {xmn2 nmos 2 0.45 1 6.5 {D out G in_b S vss B vss}}
}
set height [row {
    {xmp0 pmos 2 0.4 1 1.5 {D in_b G in S vddl B vddl}}
    {xmp1 pmos 0.3 3 1 6.0 {D out_b G out S vdda B vdda}}
    {xmp2 pmos 0.3 3 1 11.0 {D out G out_b S vdda B vdda}}
}]
wire $height {vss full vdda full vddl full out {full 34} in local out_b local}
finish $height

# Line driver of the row and global lines, at the array's edge, its wide
# devices in few long fingers
leaf gelcol_line_driver
row {
    {xmn1 nmos 0.4 0.45 1 1.0 {D n1 G in S vss B vss}}
    {xmn2 nmos 1 0.45 1 3.5 {D n2 G n1 S vss B vss}}
    {xmn3 nmos 3 0.45 1 6.0 {D n3 G n2 S vss B vss}}
    {xmn4 nmos 10 0.45 2 8.5 {D out G n3 S vss B vss}}
}
set height [row {
    {xmp1 pmos 1 0.4 1 1.0 {D n1 G in S vdda B vdda}}
    {xmp2 pmos 2.6 0.4 1 3.5 {D n2 G n1 S vdda B vdda}}
    {xmp3 pmos 8 0.4 1 6.0 {D n3 G n2 S vdda B vdda}}
    {xmp4 pmos 26 0.4 2 8.5 {D out G n3 S vdda B vdda}}
}]
wire $height {vss full vdda full in {full 34} out {full 35}}
finish $height

# Conditional-reset driver of the column
leaf gelcol_creset_driver
row {
    {xmn1 nmos 0.4 0.45 1 1.0 {D n1 G in S vss B vss}}
    {xmn2 nmos 0.4 0.45 1 3.5 {D n2 G n1 S vss B vss}}
    {xmn3 nmos 1 0.45 1 6.0 {D n3 G n2 S vss B vss}}
    {xmn4 nmos 2.5 0.45 1 8.5 {D out G n3 S vss B vss}}
}
set height [row {
    {xmp1 pmos 1 0.4 1 1.0 {D n1 G in S vdda B vdda}}
    {xmp2 pmos 1 0.4 1 3.5 {D n2 G n1 S vdda B vdda}}
    {xmp3 pmos 2.6 0.4 1 6.0 {D n3 G n2 S vdda B vdda}}
    {xmp4 pmos 6.5 0.4 2 8.5 {D out G n3 S vdda B vdda}}
}]
wire $height {vss full vdda full in {full 34} out {full 35}}
finish $height

# Column, from the bottom up
load gelcol_column
box values 0 0 0 0
set y 0
foreach {instance cell} {
    xcomparator gelcol_comparator
    xsample gelcol_sample
    xshift gelcol_level_shifter
    xdrive gelcol_creset_driver
    xpixel0 gelcol_pixel
    xpixel1 gelcol_pixel
} {
    box position 0 $y
    getcell $cell child 0 0 parent 0 $y
    identify $instance
    set base($instance) $y
    set y [expr {$y + $heights($cell)}]
}
set height $y

# Run the column line past the shifter and driver, and the low supply
# under the hold capacitor
set x [lane_x [dict get $shared col]]
rect metal5 [expr {$x - 0.15}] $base(xshift) [expr {$x + 0.15}] $base(xpixel0)
bypass [dict get $shared vddl] $base(xsample) $base(xshift) [expr {$base(xsample) + $under_plate}] [expr {$base(xsample) + $over_plate}]

# Label the column ports on their leaf trunks
foreach {port instance net} {
    pd0 xpixel0 pd  pd1 xpixel1 pd  row0 xpixel0 row  row1 xpixel1 row
    rdrain0 xpixel0 rdrain  rdrain1 xpixel1 rdrain  grst xpixel0 grst
    col xpixel0 col  creset xpixel0 creset  sample xsample sample
    sample_b xsample sample_b  creset_in xshift in  hold xcomparator hold
    vref xcomparator vref  vbp xcomparator vbp  comp_en xcomparator comp_en
    comp_en_b xcomparator comp_en_b  comp_clk xcomparator comp_clk
    decision xcomparator decision  vdda xcomparator vdda
    vddl xcomparator vddl  vss xcomparator vss
} {
    set cell [instance list celldef $instance]
    lassign $port_at($cell,$net) x y
    set y [expr {$y + $base($instance)}]
    rect metal5 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    label_at $port $x $y metal5
}

select top cell
puts "gelcol_column: [box values]"
gds write $out/gelcol_column.gds

quit -noprompt
