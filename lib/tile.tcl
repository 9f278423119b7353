namespace eval tile {
    variable track_pitch 0.42
    variable strap_pitch 0.42
}

# array of fingers placed from a grid of segment names
#
# Every row has the same tracks, so every unit sees the same wiring around
# it: Metal2 tracks for the source and drain nets below the fingers and for
# the gate nets above them. Metal3 straps at the right join each net's
# tracks. Dummies tie gate, source and drain to the rail track.
#
# nets maps a segment name to {s NET d NET g NET}; the result is a dict of
# the straps, the array extent and the pitches.
proc tile::array {kind w l grid nets rail x0 y0} {
    variable track_pitch
    variable strap_pitch
    upvar 0 leaf::rule rule

    set bottom_nets [list $rail]
    set top_nets {}
    foreach name [place::segments $grid] {
        if {![dict exists $nets $name]} { error "tile: no nets for segment $name" }
        set map [dict get $nets $name]
        foreach key {s d} {
            set net [dict get $map $key]
            if {$net ni $bottom_nets} { lappend bottom_nets $net }
        }
        set net [dict get $map g]
        if {$net ni $top_nets} { lappend top_nets $net }
    }

    # one probe finger gives the sizes of every finger
    set probe [leaf::finger_size $kind $w $l]
    lassign [dict get $probe extent] - probe_bottom - probe_top
    set pitch_x [dict get $probe pitch]
    set half_track [expr {$rule(mx_width) / 2.0}]

    # rows from the bottom: tracks, fingers, gate pads, gate tracks
    set n_bottom [llength $bottom_nets]
    set n_top [llength $top_nets]
    set diff_offset [expr {($n_bottom - 1) * $track_pitch + 0.45}]
    set gate_top [expr {$diff_offset + $probe_top}]
    set top_offset [expr {$gate_top + $half_track + 0.25}]
    set pitch_y [expr {$top_offset + max($n_top - 1, 0) * $track_pitch + $track_pitch}]
    set pitch_x [leaf::snap $pitch_x]
    set pitch_y [leaf::snap $pitch_y]

    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set right [expr {$x0 + ($cols - 1) * $pitch_x + [lindex [dict get $probe extent] 2]}]
    set strap_x0 [expr {$right + 0.6}]

    set all_nets $bottom_nets
    foreach net $top_nets { if {$net ni $all_nets} { lappend all_nets $net } }
    set strap_x {}
    set k 0
    foreach net $all_nets {
        dict set strap_x $net [expr {$strap_x0 + $k * $strap_pitch}]
        incr k
    }
    set vias {}

    for {set r 0} {$r < $rows} {incr r} {
        set row_y [expr {$y0 + $r * $pitch_y}]
        set track_y {}
        set k 0
        foreach net $bottom_nets {
            dict set track_y b$net [expr {$row_y + $k * $track_pitch}]
            incr k
        }
        set k 0
        foreach net $top_nets {
            dict set track_y t$net [expr {$row_y + $top_offset + $k * $track_pitch}]
            incr k
        }
        set fy [expr {$row_y + $diff_offset}]

        for {set c 0} {$c < $cols} {incr c} {
            set name [lindex $grid $r $c]
            set fx [expr {$x0 + $c * $pitch_x}]
            if {$name eq "dummy"} {
                set f [mos_dummy $kind $w $l $fx $fy]
                set map [dict create s $rail d $rail]
            } else {
                set f [leaf::finger $kind $w $l $fx $fy]
                set map [dict get $nets $name]
            }
            foreach key {s d} {
                lassign [dict get $f $key] sx1 sy1 sx2 sy2
                set ty [dict get $track_y b[dict get $map $key]]
                leaf::rect m1 $sx1 [expr {$ty - 0.145}] $sx2 $sy1
                leaf::via via1 m1 m2 [expr {($sx1 + $sx2) / 2.0}] $ty v h
            }
            if {$name ne "dummy"} {
                lassign [dict get $f g] gx1 gy1 gx2 gy2
                set ty [dict get $track_y t[dict get $map g]]
                leaf::rect m1 $gx1 $gy2 $gx2 [expr {$ty + 0.145}]
                leaf::via via1 m1 m2 [dict get $f xc] $ty v h
            }
        }

        # tracks run from the first finger to their own strap
        foreach key [dict keys $track_y] {
            set net [string range $key 1 end]
            set ty [dict get $track_y $key]
            set sx [dict get $strap_x $net]
            leaf::rect m2 [expr {$x0 - 0.1}] [expr {$ty - $half_track}] \
                [expr {$sx + 0.145}] [expr {$ty + $half_track}]
            leaf::via via2 m2 m3 $sx $ty h v
            dict lappend vias $net $ty
        }
    }

    # straps span their vias
    set straps {}
    foreach net $all_nets {
        set ys [lsort -real [dict get $vias $net]]
        set sx [dict get $strap_x $net]
        set low [expr {[lindex $ys 0] - 0.145}]
        set high [expr {max([lindex $ys end] + 0.145, $low + 0.8)}]
        set box [leaf::rect m3 [expr {$sx - $half_track}] $low [expr {$sx + $half_track}] $high]
        dict set straps $net $box
    }

    set bottom [expr {$y0 + $probe_bottom - 0.2}]
    set top [expr {$y0 + ($rows - 1) * $pitch_y + $top_offset + max($n_top - 1, 0) * $track_pitch + $half_track}]
    set strap_right [expr {$strap_x0 + ([llength $all_nets] - 1) * $strap_pitch + $half_track}]
    dict create straps $straps pitch_x $pitch_x pitch_y $pitch_y \
        extent [list [expr {$x0 - 0.1}] [expr {min($y0 - $half_track - 0.1, $bottom)}] $strap_right $top]
}

# ring around an array, the rail strap dropped onto it; PMOS arrays get
# their well too
proc tile::ring {kind array rail} {
    upvar 0 leaf::rule rule
    lassign [dict get $array extent] x1 y1 x2 y2
    set margin 0.6
    set ring [guard_ring [expr {$kind eq "n" ? "p" : "n"}] \
        [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    lassign $ring rx1 ry1 rx2 ry2
    if {$kind eq "p"} {
        set edge $rule(nwell_pact)
        leaf::rect nwell [expr {$rx1 - $edge}] [expr {$ry1 - $edge}] [expr {$rx2 + $edge}] [expr {$ry2 + $edge}]
    }

    # rail strap down to the ring's lower side
    lassign [dict get $array straps $rail] sx1 sy1 sx2 sy2
    set x [expr {($sx1 + $sx2) / 2.0}]
    set y [expr {$ry1 + 0.17}]
    leaf::rect m3 $sx1 [expr {$y - 0.145}] $sx2 $sy2
    leaf::via via2 m2 m3 $x $y h v
    leaf::via via1 m1 m2 $x $y h h
    leaf::rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    return $ring
}

# array, placement list and ring of a tiler
proc tile::finish {kind w l grid nets rail list_file cell} {
    set array [tile::array $kind $w $l $grid $nets $rail 0 0]
    place::write_list $list_file $cell $grid [dict get $array pitch_x] [dict get $array pitch_y]
    dict set array ring [tile::ring $kind $array $rail]
    dict set array grid $grid
    return $array
}

proc tile::label_straps {array order} {
    set index 1
    foreach net $order {
        lassign [dict get $array straps $net] x1 y1 x2 y2
        leaf::pin $net m3 $x1 [expr {$y2 - 0.29}] $x2 $y2 $index
        incr index
    }
}

# common-centroid mirror
#
# counts lists each segment and its number of leaves, the reference first;
# its drain is the gate net. The placement list goes to list_file.
proc mirror_cc {kind w l counts rows outputs rail list_file cell} {
    set total 0
    foreach {name count} $counts { incr total $count }
    if {$total % $rows} { error "tile: $total leaves do not fill $rows rows" }
    set cols [expr {$total / $rows}]
    set grid [place::add_dummies [place::cc_grid $counts $rows $cols]]

    if {[llength $outputs] * 2 != [llength $counts]} {
        error "tile: [llength $outputs] outputs for [expr {[llength $counts] / 2}] segments"
    }
    set gate [lindex $outputs 0]
    set nets {}
    foreach {name count} $counts output $outputs {
        dict set nets $name [dict create s $rail d $output g $gate]
    }
    tile::finish $kind $w $l $grid $nets $rail $list_file $cell
}

# interdigitated pair with a dummy at each end of the row
proc pair_id {kind w l fingers nets rail list_file cell} {
    set grid [place::id_row $fingers A B]
    set row [concat dummy [lindex $grid 0] dummy]
    tile::finish $kind $w $l [list $row] $nets $rail $list_file $cell
}

# matched npn13G2 pair, mirrored about the vertical axis
#
# units gives the emitters of each device, one npn13g2_unit each, in one
# row with A left of the axis and B right of it and the dummies at both
# ends. nets maps A and B to {c NET b NET e NET}; a net named for both
# devices gets one track across the axis, so shared collectors or emitters
# are a matter of naming. Bases run on a Metal2 track above the row,
# collectors on Metal2 below it and emitters on Metal3 below that. The
# units' substrate ties overlap into one ring on the sub net.
proc hbt_pair {units nets sub dummies list_file cell} {
    tile::hbt_levels $nets $sub
    set grid [place::mirror_row $units $dummies]
    set row [lindex $grid 0]

    set probe [tile::hbt_probe]
    set tie_width [dict get $probe tie_width]
    lassign [dict get $probe tie] tx1 ty1 tx2 ty2
    set pitch_x [leaf::snap [expr {$tx2 - $tx1 - $tie_width}]]
    set pitch_y [leaf::snap [expr {$ty2 - $ty1 - $tie_width}]]
    set count [llength $row]

    set track_width 0.40
    set half [expr {$track_width / 2.0}]
    set track_y [dict create \
        b [leaf::snap [expr {$ty2 + 0.6}]] \
        c [leaf::snap [expr {$ty1 - 0.6}]] \
        e [leaf::snap [expr {$ty1 - 1.4}]]]
    set reach {}

    for {set k 0} {$k < $count} {incr k} {
        set x [leaf::snap [expr {[place::centre_offset $k $count] * $pitch_x}]]
        set unit [npn13g2_unit $x 0]
        set name [lindex $row $k]
        if {$name eq "dummy"} {
            tile::hbt_tie_off $unit
            continue
        }

        # base up, collector down on Metal2; emitter down on Metal3
        set by [tile::mid_y [dict get $unit b]]
        leaf::via via1 m1 m2 $x $by h h
        leaf::rect m2 [expr {$x - $half}] $by [expr {$x + $half}] [expr {[dict get $track_y b] + $half}]
        set cy [tile::mid_y [dict get $unit c]]
        leaf::via via1 m1 m2 $x $cy h h
        leaf::rect m2 [expr {$x - $half}] [expr {[dict get $track_y c] - $half}] [expr {$x + $half}] $cy
        set ey [tile::mid_y [dict get $unit e]]
        leaf::via via2 m2 m3 $x $ey v v
        leaf::rect m3 [expr {$x - $half}] [expr {[dict get $track_y e] - $half}] [expr {$x + $half}] $ey

        foreach terminal {b c e} {
            set net [dict get $nets $name $terminal]
            dict lappend reach $terminal,$net $x
        }
    }

    # one track per net and level, spanning the units it serves
    set tracks {}
    dict for {key xs} $reach {
        lassign [split $key ,] terminal net
        set xs [lsort -real $xs]
        set layer [expr {$terminal eq "e" ? "m3" : "m2"}]
        set y [dict get $track_y $terminal]
        set box [leaf::rect $layer [expr {[lindex $xs 0] - $half}] [expr {$y - $half}] \
            [expr {[lindex $xs end] + $half}] [expr {$y + $half}]]
        dict set tracks $net [list $layer $box]
    }

    set x_first [expr {[place::centre_offset 0 $count] * $pitch_x}]
    set x_last [expr {[place::centre_offset [expr {$count - 1}] $count] * $pitch_x}]
    set ring [list [expr {$x_first + $tx1}] $ty1 [expr {$x_last + $tx2}] $ty2]
    place::write_list $list_file $cell $grid $pitch_x $pitch_y
    dict create tracks $tracks ring $ring tie_width $tie_width grid $grid \
        pitch_x $pitch_x pitch_y $pitch_y
}

# every net sits on one level only, and none is the substrate
proc tile::hbt_levels {nets sub} {
    if {[lsort [dict keys $nets]] ne {A B}} { error "tile: nets must name devices A and B" }
    set level {}
    foreach device {A B} {
        foreach terminal {b c e} {
            if {![dict exists $nets $device $terminal]} {
                error "tile: no $terminal net for device $device"
            }
            set net [dict get $nets $device $terminal]
            if {$net eq $sub} { error "tile: net $net is also the substrate" }
            if {[dict exists $level $net] && [dict get $level $net] ne $terminal} {
                error "tile: net $net is on two levels"
            }
            dict set level $net $terminal
        }
    }
    return $level
}

# the unit's geometry without painting it
proc tile::hbt_probe {} {
    leaf::npn_load
    set ports $leaf::npn_ports
    dict create tie [dict get $ports tie] tie_width [dict get $ports tie_width]
}

proc tile::mid_y {box} {
    lassign $box - y1 - y2
    expr {($y1 + $y2) / 2.0}
}

# dummy unit: emitter and base joined on Metal1, base and collector
# dropped onto the substrate tie
proc tile::hbt_tie_off {unit} {
    lassign [dict get $unit e1] ex1 ey1 ex2 ey2
    lassign [dict get $unit b] - by1 - by2
    lassign [dict get $unit c] - cy1
    lassign [dict get $unit tie] - ty1 - ty2
    set w [dict get $unit tie_width]
    set x [expr {($ex1 + $ex2) / 2.0}]
    leaf::rect m1 $ex1 $ey2 $ex2 $by1
    leaf::rect m1 [expr {$x - 0.15}] $by2 [expr {$x + 0.15}] [expr {$ty2 - $w}]
    leaf::rect m1 [expr {$x - 0.15}] [expr {$ty1 + $w}] [expr {$x + 0.15}] $cy1
}

# common-centroid mirror of steered leaves
#
# Each row has its tracks below and above the leaves: Metal2 for the
# drains and GND below, for the gates above. The tables give each track's
# net, width and space beyond it, from the leaves outward, so that a node
# that must stay light can be kept apart. The nets in raised run on
# Metal4 instead, their drains reaching up through via stacks, with the
# plane slotted over them. Metal3 straps right of the ring join each net's tracks. Every
# leaf's degeneration drops through a via stack from the GND track to a
# Metal5 plane over the whole array, so that no strap's drop reaches a
# source. nets_of maps a segment name to the leaf's nets.
proc mirror_cc_steered {counts rows cols nets_of bottom top straps raised devices list_file cell} {
    upvar 0 leaf::rule rule
    set grid [place::add_dummies [place::cc_grid $counts $rows $cols]]
    lassign $devices mirror degeneration switch

    # track heights within a row, from its base
    set y 0.0
    set track_y {}
    set below {}
    foreach {net width gap} $bottom { set below [linsert $below 0 $net $width $gap] }
    foreach {net width gap} $below {
        set y [expr {$y + $gap}]
        dict set track_y b$net [expr {$y + $width / 2.0}]
        dict set track_w b$net $width
        set y [expr {$y + $width}]
    }
    set body_y [expr {$y + 0.4}]
    set probe [tile::steered_probe $nets_of $mirror $degeneration $switch]
    lassign [dict get $probe extent] - - probe_right probe_top
    set y [expr {$body_y + $probe_top + 0.45}]
    foreach {net width gap} $top {
        dict set track_y t$net [expr {$y + $width / 2.0}]
        dict set track_w t$net $width
        set y [expr {$y + $width + $gap}]
    }
    set pitch_y [leaf::snap $y]
    set pitch_x [leaf::snap [expr {$probe_right + 0.45}]]

    set nrows [llength $grid]
    set ncols [llength [lindex $grid 0]]
    set array_right [expr {($ncols - 1) * $pitch_x + $probe_right}]
    set array_top [expr {($nrows - 1) * $pitch_y + $y - $gap}]

    # ring, then the straps beyond it
    set margin 0.6
    set ring [guard_ring p [expr {-$margin}] [expr {-$margin}] \
        [expr {$array_right + $margin}] [expr {$array_top + $margin}]]
    lassign $ring rx1 ry1 rx2 ry2
    set strap_x {}
    set x $rx2
    foreach {net width gap} $straps {
        set x [expr {$x + $gap}]
        dict set strap_x $net [expr {$x + $width / 2.0}]
        dict set strap_w $net $width
        set x [expr {$x + $width}]
    }
    set strap_right $x

    for {set r 0} {$r < $nrows} {incr r} {
        set base [expr {$r * $pitch_y}]
        for {set c 0} {$c < $ncols} {incr c} {
            set name [lindex $grid $r $c]
            set x0 [expr {$c * $pitch_x}]
            set leaf [steered_leaf $x0 [expr {$base + $body_y}] [{*}$nets_of $name] $mirror $degeneration $switch]
            foreach stub [dict get $leaf down] {
                lassign $stub sx net sy
                set ty [expr {$base + [dict get $track_y b$net]}]
                leaf::rect m1 [expr {$sx - 0.1}] [expr {$ty - 0.145}] [expr {$sx + 0.1}] $sy
                if {$net in $raised} {
                    leaf::stack $sx $ty m1 m4
                } else {
                    leaf::via via1 m1 m2 $sx $ty v h
                }
            }
            foreach stub [dict get $leaf up] {
                lassign $stub sx net sy
                set ty [expr {$base + [dict get $track_y t$net]}]
                leaf::rect m1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] [expr {$ty + 0.145}]
                leaf::via via1 m1 m2 $sx $ty v h
            }
            foreach sx [dict get $leaf stack] {
                leaf::stack $sx [expr {$base + [dict get $track_y bGND]}] m2 m5
            }
        }

        # tracks from the first leaf to their strap, or across the row
        dict for {key ty} $track_y {
            set net [string range $key 1 end]
            set half [expr {[dict get $track_w $key] / 2.0}]
            set y [expr {$base + $ty}]
            if {[dict exists $strap_x $net]} {
                set sx [dict get $strap_x $net]
                set end [expr {$sx + [dict get $strap_w $net] / 2.0}]
            } else {
                set end $array_right
            }
            set layer [expr {$net in $raised ? "m4" : "m2"}]
            set cut [expr {$net in $raised ? "via3" : "via2"}]
            set lower [expr {$net in $raised ? "m3" : "m2"}]
            set upper [expr {$net in $raised ? "m4" : "m3"}]
            leaf::rect $layer -0.1 [expr {$y - $half}] $end [expr {$y + $half}]
            if {[dict exists $strap_x $net]} {
                set vias [expr {max(1, int(([dict get $strap_w $net] - 0.2) / 0.6))}]
                set first [expr {$sx - ($vias - 1) * 0.3}]
                for {set k 0} {$k < $vias} {incr k} {
                    if {$net in $raised} {
                        leaf::via $cut $lower $upper [expr {$first + $k * 0.6}] $y v h
                    } else {
                        leaf::via $cut $lower $upper [expr {$first + $k * 0.6}] $y h v
                    }
                }
                dict lappend via_y $net $y
            }
        }
    }

    # straps span the rows
    set strap_boxes {}
    foreach {net width -} $straps {
        set ys [lsort -real [dict get $via_y $net]]
        set sx [dict get $strap_x $net]
        set half [expr {$width / 2.0}]
        dict set strap_boxes $net [leaf::rect m3 [expr {$sx - $half}] [expr {[lindex $ys 0] - 0.3}] \
            [expr {$sx + $half}] [expr {[lindex $ys end] + 0.3}]]
    }

    # the ring joins the plane through stacks along its lower and upper
    # sides; the plane covers the ring
    set half_ring [expr {$rule(ring_width) / 2.0}]
    for {set x [expr {$rx1 + 2.0}]} {$x < $rx2 - 1.0} {set x [expr {$x + 8.0}]} {
        foreach y [list [expr {$ry1 + $half_ring}] [expr {$ry2 - $half_ring}]] {
            leaf::via via1 m1 m2 $x $y h h
            leaf::stack $x $y m2 m5
        }
    }
    set plane [leaf::rect m5 $rx1 $ry1 $rx2 $ry2]

    # slots keep every part of the plane under 30 um wide (Slt.c), over
    # the raised tracks where there are any, else between the rows;
    # bridges every 25 um carry the current across them
    for {set r 0} {$r < $nrows} {incr r} {
        set slots {}
        foreach net $raised {
            set key b$net
            if {![dict exists $track_y $key]} { set key t$net }
            lappend slots [expr {$r * $pitch_y + [dict get $track_y $key]}] \
                [expr {[dict get $track_w $key] / 2.0 + 2.5}]
        }
        if {[llength $slots] == 0 && $r > 0} {
            set slots [list [expr {$r * $pitch_y - [lindex $top end] / 2.0}] 0.5]
        }
        foreach {y half} $slots {
            # the lowest slot stops above the ring's stacks
            set low [expr {max($y - $half, $ry1 + $rule(ring_width) + 0.3)}]
            for {set x [expr {$rx1 + 5.0}]} {$x < $rx2 - 5.0} {set x [expr {$x + 25.0}]} {
                leaf::erase m5 $x $low [expr {min($x + 20.0, $rx2 - 5.0)}] [expr {$y + $half}]
            }
        }
    }

    place::write_list $list_file $cell $grid $pitch_x $pitch_y
    dict create grid $grid pitch_x $pitch_x pitch_y $pitch_y ring $ring plane $plane \
        straps $strap_boxes strap_right $strap_right
}

# one leaf's extent, painting nothing
proc tile::steered_probe {nets_of mirror degeneration switch} {
    set leaf::dry 1
    set code [catch {steered_leaf 0 0 [{*}$nets_of dummy] $mirror $degeneration $switch} result]
    set leaf::dry 0
    if {$code} { error $result }
    return $result
}
