# gelcol column layout

set out [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "../gds"}]
set pitch 20.0
set lane_pitch 0.52
set track_pitch 0.52

# Lanes held free in every leaf for the nets that run through the column
set reserved {vss 0 col 1 hold 2 grst 3 creset_shifted 34 creset 35 vddl 36 vdda 37}

proc lane_x {index} {
    global lane_pitch
    return [expr {0.5 + $index * $lane_pitch}]
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Draw a via with 0.05 um of metal beyond it on both sides
proc via {cut lower upper x y {width 0.2}} {
    set half [expr {$width / 2.0}]
    set pad [expr {$half + 0.05}]
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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
    global leaf_name devices rows stubs trunk_lanes
    load $name
    box values 0 0 0 0
    set leaf_name $name
    set devices {}
    array unset rows
    array unset stubs
    array unset trunk_lanes
}

# Place one device with its lower-left corner at x y. Strip nets run from
# the leftmost source/drain strip, gates are tied across fingers.
proc device {name type w l nf row x y nets} {
    global devices rows stubs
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

        # Set the strip via off centre, away from the gate, and the stub
        # further out on a Metal2 tab
        set side [expr {$strip == 0 ? -1 : 1}]
        set via_x [expr {$strip_x + $side * 0.12}]
        set stub_x [expr {$strip_x + $side * 0.45}]
        rect metal1 [expr {$via_x - 0.12}] [expr {$center_y - 0.15}] [expr {$via_x + 0.12}] [expr {$center_y + 0.15}]
        rect metal2 [expr {$via_x - 0.105}] [expr {$center_y - 0.15}] [expr {$via_x + 0.105}] [expr {$center_y + 0.15}]
        rect via1 [expr {$via_x - 0.1}] [expr {$center_y - 0.1}] [expr {$via_x + 0.1}] [expr {$center_y + 0.1}]
        rect metal2 [expr {min($strip_x + $side * 0.555, $via_x)}] [expr {$center_y - 0.15}] [expr {max($strip_x + $side * 0.555, $via_x)}] [expr {$center_y + 0.15}]
        lappend stubs(up,$row,$net) [list $stub_x $center_y]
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

# Draw the stubs and tracks of every net, then join each net's tracks with
# a Metal5 trunk. Ports get a trunk over the whole leaf height.
proc wire {height ports} {
    global stubs rows reserved track_pitch leaf_name
    set tracks {}

    # Stubs from source and drain strips, up to Metal4 tracks
    foreach key [lsort [array names stubs up,*]] {
        lassign [split $key ,] direction row net
        set count [llength [lsearch -all -glob $tracks "up $row *"]]
        set y [expr {$rows(top,$row) + 0.45 + $count * $track_pitch}]
        set xs {}
        foreach stub $stubs($key) {
            lassign $stub x y0
            rect metal2 [expr {$x - 0.105}] [expr {$y0 - 0.15}] [expr {$x + 0.105}] [expr {$y0 + 0.15}]
            rect metal3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
            rect via2 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
            rect metal3 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y
            via via3 metal3 metal4 $x $y
            lappend xs $x
        }
        lappend tracks [list up $row $net $y metal4 $xs]
    }

    # Stubs from gates and bodies, down to Metal3 tracks
    foreach key [lsort [array names stubs down,*]] {
        lassign [split $key ,] direction row net
        set count [llength [lsearch -all -glob $tracks "down $row *"]]
        set y [expr {$rows(bottom,$row) - 0.95 - $count * $track_pitch}]
        set xs {}
        foreach stub $stubs($key) {
            lassign $stub x y0 kind
            if {$kind eq "body"} {
                # Body tap: Metal1 tab below the guard ring corner
                rect metal1 [expr {$x - 0.15}] [expr {$y0 - 0.5}] [expr {$x + 0.15}] [expr {$y0 + 0.08}]
                set y0 [expr {$y0 - 0.3}]
                via via1 metal1 metal2 $x $y0
            }
            rect metal2 [expr {$x - 0.11}] $y [expr {$x + 0.11}] $y0
            via via2 metal2 metal3 $x $y
            lappend xs $x
        }
        lappend tracks [list down $row $net $y metal3 $xs]
    }

    # Check that the two bands of every channel stay apart
    foreach track $tracks {
        lassign $track direction row net y
        if {$direction eq "up"} {
            set key [expr {$row + 1}]
            if {![info exists band_low($key)] || $y > $band_low($key)} {
                set band_low($key) $y
            }
        } else {
            if {![info exists band_high($row)] || $y < $band_high($row)} {
                set band_high($row) $y
            }
        }
    }
    foreach key [array names band_low] {
        if {[info exists band_high($key)] && $band_high($key) - $band_low($key) < 0.52} {
            puts "ERROR: $leaf_name channel below row $key is [format %.2f [expr {$band_high($key) - $band_low($key)}]] um between bands"
        }
    }

    # Choose a lane for every port and for every net on more than one track
    set used {}
    foreach {net index} $reserved {
        lappend used $index
    }
    foreach {net spec} $ports {
        lassign $spec index span
        lappend used $index
        set lanes($net) $index
        set spans($net) [expr {$span eq "" ? "full" : $span}]
    }
    set nets {}
    foreach track $tracks {
        lappend nets [lindex $track 2]
    }
    foreach net [lsort -unique $nets] {
        if {[info exists lanes($net)]} continue
        if {[llength [lsearch -all -exact $nets $net]] < 2} continue
        set xs {}
        foreach track $tracks {
            if {[lindex $track 2] eq $net} {
                lappend xs {*}[lindex $track 5]
            }
        }
        set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best -1
        for {set index 0} {$index < 38} {incr index} {
            if {$index in $used} continue
            if {$best < 0 || abs([lane_x $index] - $mean) < abs([lane_x $best] - $mean)} {
                set best $index
            }
        }
        lappend used $best
        set lanes($net) $best
    }

    # Tracks, each long enough to meet its lane
    foreach track $tracks {
        lassign $track direction row net y layer xs
        if {[info exists lanes($net)]} {
            set lane [lane_x $lanes($net)]
            lappend xs $lane
            if {$layer eq "metal4"} {
                via via4 metal4 metal5 $lane $y
            } else {
                via via3 metal3 metal4 $lane $y
                rect metal4 [expr {$lane - 0.15}] [expr {$y - 0.25}] [expr {$lane + 0.15}] [expr {$y + 0.25}]
                via via4 metal4 metal5 $lane $y
            }
            lappend ends($net) $y
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        rect $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }

    # Trunks, with ports carried to the leaf edges
    foreach net [array names lanes] {
        set x [lane_x $lanes($net)]
        set y0 0
        set y1 $height
        if {[info exists ends($net)]} {
            set low [expr {[tcl::mathfunc::min {*}$ends($net)] - 0.15}]
            set high [expr {[tcl::mathfunc::max {*}$ends($net)] + 0.15}]
        }
        if {![info exists spans($net)]} {
            set y0 $low
            set y1 $high
        } elseif {$spans($net) eq "up"} {
            set y0 $low
        } elseif {$spans($net) eq "down"} {
            set y1 $high
        }
        if {![info exists spans($net)] || $spans($net) ne "none"} {
            rect metal5 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        }
        if {[info exists spans($net)] && $spans($net) ne "none"} {
            label_at $net $x [expr {($y0 + $y1) / 2.0}] metal5
        }
    }
    puts "$leaf_name: [llength $tracks] tracks, [array size lanes] lanes"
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

proc finish {} {
    global leaf_name out
    select top cell
    set bbox [box values]
    puts "$leaf_name: bounding box $bbox"
    gds write $out/$leaf_name.gds
}

# Pixel
leaf gelcol_pixel
device xm1 nmos 0.5 0.5 1 0 1.5 3.5 {D vdda G grst S pd B vss}
device xm2 nmos 1.0 0.5 1 0 4.0 3.5 {D vdda G pd S src B vss}
device xm3 nmos 1.0 0.5 1 0 6.5 3.5 {D src G row S col B vss}
device xm4 nmos 0.5 0.5 1 0 9.0 3.5 {D mid G row S pd B vss}
device xm5 nmos 0.5 0.5 1 0 11.5 3.5 {D rdrain G creset S mid B vss}
wire 9.5 {vss 0 col 1 grst 3 creset 35 vdda 37 pd 5 row 9 rdrain 12}
finish

# Sample and hold
leaf gelcol_sample
device xm1 nmos 0.3 0.45 1 0 4.5 26.5 {D col G sample S hold B vss}
device xm2 pmos 0.7 0.45 1 0 10.0 26.5 {D col G sample_b S hold B vdda}
wire 30.0 {vss 0 col {1 up} hold {2 none} sample {5 up} sample_b {6 up} vdda {37 none}}
box position 0.3 2.5
magic::gencell sg13g2::cap_cmim xc1 w 18.2 l 18.2
strap 2 0 30.0 1.2 23.1
bypass 37 0 30.0 1.3 23.1
label_at hold [lane_x 2] 0.6 metal5
label_at vdda [lane_x 37] 0.6 metal5
finish

# Level shifter
leaf gelcol_level_shifter
device xmn0 nmos 1 0.45 1 0 1.5 3.5 {D in_b G in S vss B vss}
device xmn1 nmos 2 0.45 1 0 4.0 3.5 {D out_b G in S vss B vss}
device xmn2 nmos 2 0.45 1 0 6.5 3.5 {D out G in_b S vss B vss}
device xmp0 pmos 2 0.4 1 1 1.5 12.5 {D in_b G in S vddl B vddl}
device xmp1 pmos 0.3 3 1 1 6.0 12.5 {D out_b G out S vdda B vdda}
device xmp2 pmos 0.3 3 1 1 11.0 12.5 {D out G out_b S vdda B vdda}
wire 19.0 {vss 0 vdda 37 vddl 36 out 34 in 5 out_b 6}
finish

# Line driver
leaf gelcol_line_driver
device xmn1 nmos 0.4 0.45 1 0 1.0 3.5 {D n1 G in S vss B vss}
device xmn2 nmos 1 0.45 1 0 3.5 3.5 {D n2 G n1 S vss B vss}
device xmn3 nmos 3 0.45 2 0 6.0 3.5 {D n3 G n2 S vss B vss}
device xmn4 nmos 10 0.45 4 0 9.5 3.5 {D out G n3 S vss B vss}
device xmp1 pmos 1 0.4 1 1 1.0 13.5 {D n1 G in S vdda B vdda}
device xmp2 pmos 2.6 0.4 1 1 3.5 13.5 {D n2 G n1 S vdda B vdda}
device xmp3 pmos 8 0.4 2 1 6.0 13.5 {D n3 G n2 S vdda B vdda}
device xmp4 pmos 26 0.4 8 1 9.5 13.5 {D out G n3 S vdda B vdda}
wire 22.0 {vss 0 vdda 37 in 34 out 35}
finish

quit -noprompt
