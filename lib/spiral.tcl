namespace eval spiral {
    variable grid 0.005
    variable dry 0

    # the project's spiral cells, read by their cell scripts and the model
    variable cells {
        spiral_oct    {turns 1.5 width 10.0 space 3.0 radius 80.0 feed 20.0}
        spiral_oct_2t {turns 2.5 width 10.0 space 3.0 radius 100.0 feed 20.0}
        spiral_1t_350p {turns 1 width 20.0 space 3.0 radius 107.5 feed 20.0}
        spiral_1t_450p {turns 1 width 20.0 space 3.0 radius 128.5 feed 20.0}
        spiral_1t_550p {turns 1 width 20.0 space 3.0 radius 148.5 feed 20.0}
    }

    # shield, ring, marker and via rules (um)
    variable rule
    array set rule {
        strip          1.5
        slot           1.0
        sector_gap     0.5
        end_step       0.2
        strip_end      2.5
        shield_inside  3.0
        ring           3.0
        ring_margin    5.0
        marker_margin  1.0
        corridor       3.0
        tie            1.0
        tie_end        2.0
        cont           0.16
        cont_act       0.07
    }
}

# lines and half-planes
#
# A line {d v} holds the points where the integer normal of direction d
# (d times 45 degrees) dotted with the point gives v, in 5 nm units. A
# diagonal normal is (1,1) and not unit length, so diagonal values are kept
# even: two diagonal lines then always cross on the grid.

proc spiral::normal {d} {
    lindex {{1 0} {1 1} {0 1} {-1 1} {-1 0} {-1 -1} {0 -1} {1 -1}} [expr {$d % 8}]
}

proc spiral::level {d distance {mode near}} {
    variable grid
    set diagonal [expr {$d % 2}]
    set step [expr {$diagonal ? 2 : 1}]
    set value [expr {$distance / $grid * ($diagonal ? sqrt(2.0) : 1.0) / $step}]
    switch -- $mode {
        near { set value [expr {round($value)}] }
        up { set value [expr {int(ceil($value - 1e-9))}] }
        down { set value [expr {int(floor($value + 1e-9))}] }
        default { error "spiral: unknown rounding $mode" }
    }
    expr {$step * $value}
}

# distance of a line from the centre (um)
proc spiral::distance {line} {
    variable grid
    lassign $line d value
    expr {$value * $grid / ($d % 2 ? sqrt(2.0) : 1.0)}
}

proc spiral::cross {a b} {
    lassign $a da va
    lassign $b db vb
    lassign [normal $da] ax ay
    lassign [normal $db] bx by
    set det [expr {$ax * $by - $ay * $bx}]
    if {$det == 0} { error "spiral: lines $da/$va and $db/$vb are parallel" }
    set xn [expr {$va * $by - $vb * $ay}]
    set yn [expr {$ax * $vb - $bx * $va}]
    if {$xn % $det != 0 || $yn % $det != 0} {
        error "spiral: lines $da/$va and $db/$vb meet off the grid"
    }
    list [expr {$xn / $det}] [expr {$yn / $det}]
}

# the half-plane n.p >= v of a line, and its opposite
proc spiral::above {d value} { list [expr {$d % 8}] $value }
proc spiral::below {d value} { list [expr {($d + 4) % 8}] [expr {-$value}] }

# convex polygon cut from half-planes; each vertex carries the line of the
# edge that leaves it, so every new vertex is an exact crossing
proc spiral::convex {planes} {
    set big 100000000
    set polygon [list \
        [list -$big -$big [list 2 -$big]] \
        [list $big -$big [list 0 $big]] \
        [list $big $big [list 2 $big]] \
        [list -$big $big [list 0 -$big]]]
    foreach plane $planes {
        set polygon [clip $polygon $plane]
        if {[llength $polygon] < 3} { return {} }
    }
    set points {}
    foreach vertex $polygon {
        lappend points [lrange $vertex 0 1]
    }
    return $points
}

proc spiral::clip {polygon plane} {
    lassign $plane d value
    lassign [normal $d] nx ny
    set count [llength $polygon]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $polygon $i] x y line
        lassign [lindex $polygon [expr {($i + 1) % $count}]] x2 y2
        set here [expr {$nx * $x + $ny * $y - $value}]
        set next [expr {$nx * $x2 + $ny * $y2 - $value}]
        if {$here >= 0} {
            lappend result [list $x $y $line]
            if {$next < 0} {
                lappend result [list {*}[cross $line $plane] $plane]
            }
        } elseif {$next >= 0} {
            lappend result [list {*}[cross $line $plane] $line]
        }
    }

    # a repeated point keeps the line of the later copy, which leaves it
    set clean {}
    foreach vertex $result {
        if {[llength $clean] && [lrange [lindex $clean end] 0 1] eq [lrange $vertex 0 1]} {
            lset clean end $vertex
        } else {
            lappend clean $vertex
        }
    }
    # round the end the first copy holds the line that leaves the point
    while {[llength $clean] > 1 && [lrange [lindex $clean 0] 0 1] eq [lrange [lindex $clean end] 0 1]} {
        set clean [lrange $clean 0 end-1]
    }
    return $clean
}

# box in the frame of direction d: t across (normal d + 2), n along d
proc spiral::frame_box {d t_low t_high n_low n_high} {
    convex [list \
        [above [expr {$d + 2}] $t_low] [below [expr {$d + 2}] $t_high] \
        [above $d $n_low] [below $d $n_high]]
}

# box along the axes (um)
proc spiral::axis_box {x1 y1 x2 y2} {
    frame_box 0 [level 2 $y1] [level 2 $y2] [level 0 $x1] [level 0 $x2]
}

# a point of the frame (um) in the plane (um)
proc spiral::frame_point {d n t} {
    set angle [expr {$d * atan(1.0)}]
    list [expr {$n * cos($angle) - $t * sin($angle)}] [expr {$n * sin($angle) + $t * cos($angle)}]
}

proc spiral::frame_coords {d x y} {
    set angle [expr {$d * atan(1.0)}]
    list [expr {$x * cos($angle) + $y * sin($angle)}] [expr {-$x * sin($angle) + $y * cos($angle)}]
}

proc spiral::um {points} {
    variable grid
    set words {}
    foreach point $points {
        foreach value $point {
            lappend words [format %.3fum [expr {$value * $grid}]]
        }
    }
    return $words
}

proc spiral::paint {type points} {
    variable dry
    if {[llength $points] < 3} { error "spiral: empty $type polygon" }
    if {!$dry} {
        polygon $type {*}[um $points]
    }
    return $points
}

# octagonal spiral over a patterned ground shield
#
# The winding follows the decaying radius of the thesis: each side's outer
# edge lies (w + s)/8 closer to the centre than the one before, so the
# corner radii fall by (w + s)/cos(22.5 deg) a turn, and every edge stays at
# a multiple of 45 degrees. Side 0 is the bottom side, and the winding turns
# anticlockwise inwards. Both leads leave the bottom, a spacing apart, and
# end on the marker's edge feed um below the outer turn: LA from the start of
# the outer turn, LB from the inner end on a TopMetal1 underpass that runs
# down through the centre and returns to TopMetal2 below the outer turn. A
# whole number of eighths ends in the middle of a side, an odd sixteenth at
# the end of one. One turn is a single loop at one radius, wound clockwise
# from LA back to LB beside it, with no underpass. With shield 0 nothing is
# drawn in Metal1 or Activ, which only the model uses. The kit's deck
# measures d only when every pin lies on one edge of the spiral's extent.
# The result is a dict of the drawn geometry and of the sizes that the deck
# measures.
proc spiral_oct {turns width space radius feed {shield 1}} {
    upvar 0 spiral::rule rule
    set grid $spiral::grid

    set sixteenths [expr {round($turns * 16)}]
    if {abs($turns * 16 - $sixteenths) > 1e-9 || $sixteenths < 16} {
        error "spiral: turns must be a multiple of 1/16 from 1 up, not $turns"
    }
    set sides [expr {$sixteenths / 2}]
    set corner_end [expr {$sixteenths % 2}]
    set loop [expr {$sixteenths == 16}]
    foreach {name value} [list width $width space $space radius $radius feed $feed] {
        if {abs($value / $grid - round($value / $grid)) > 1e-6 || $value <= 0} {
            error "spiral: $name $value is not a positive multiple of 5 nm"
        }
    }
    set pitch [expr {$width + $space}]
    set cos [expr {cos(atan(1.0) / 2)}]
    set first [expr {$radius * $cos}]
    set steps [expr {$loop ? 0 : $sides}]
    set last_inner [expr {$first - $steps * $pitch / 8.0 - $width}]
    if {$last_inner < 2 * $pitch} {
        error "spiral: $turns turns of pitch $pitch do not fit in radius $radius"
    }

    # edge lines of every side; the loop runs clockwise at one radius
    set diagonal_width [spiral::level 1 $width]
    for {set k 0} {$k <= $sides} {incr k} {
        if {$loop} {
            set d [expr {(6 - $k) % 8}]
            set outer [spiral::level $d $first]
        } else {
            set d [expr {(6 + $k) % 8}]
            set outer [spiral::level $d [expr {$first - $k * $pitch / 8.0}]]
        }
        set inner [expr {$outer - ($d % 2 ? $diagonal_width : round($width / $grid))}]
        lappend orient $d
        lappend outers [list $d $outer]
        lappend inners [list $d $inner]
    }

    # both leads leave the bottom, a space apart
    set end_d [lindex $orient end]
    set half [expr {$width / 2.0}]
    set offset [expr {($width + $space) / 2.0}]
    set bottom [spiral::distance [lindex $outers 0]]
    set reach [expr {$bottom + $feed}]
    set la_low [spiral::level 0 [expr {-$offset - $half}]]
    set la_high [spiral::level 0 [expr {-$offset + $half}]]
    set lane_low [expr {$offset - $half}]
    set lane_high [expr {$offset + $half}]
    set gap [expr {([spiral::level 0 $lane_low] - $la_high) * $grid}]

    set ring_in [expr {$bottom + $rule(ring_margin)}]
    set ring_out [expr {$ring_in + $rule(ring)}]
    set marker [expr {$ring_out + $rule(marker_margin)}]
    if {$reach < $marker + $rule(corridor)} {
        error "spiral: feed $feed does not reach past the shield ring"
    }

    # The winding ends over the LB lane on the top or bottom side and in the
    # middle of any other side. With an odd sixteenth it ends square at the
    # last side's inner corner, which keeps the end off the next sector of
    # the shield.
    set across [expr {$end_d + 2}]
    set over_lane [expr {!$corner_end && ($end_d == 2 || $end_d == 6)}]
    if {$corner_end} {
        set next_d [expr {($end_d + 1) % 8}]
        set next_outer [spiral::level $next_d [expr {$first - ($sides + 1) * $pitch / 8.0}]]
        set next_inner [expr {$next_outer - ($next_d % 2 ? $diagonal_width : round($width / $grid))}]
        set end_corner [list $end_d \
            [spiral::cross [lindex $outers end] [list $next_d $next_outer]] \
            [spiral::cross [lindex $inners end] [list $next_d $next_inner]]]
        lassign [spiral::normal $across] nx ny
        lassign [lindex $end_corner 2] x y
        set via_high [expr {$nx * $x + $ny * $y}]
        if {$across % 2 && $via_high % 2} { incr via_high -1 }
        set via_low [expr {$via_high - ($across % 2 ? $diagonal_width : round($width / $grid))}]
        set via_t [expr {([spiral::distance [list $across $via_low]] + [spiral::distance [list $across $via_high]]) / 2.0}]
        set end_t [spiral::distance [list $across $via_high]]
    } else {
        switch -- $end_d {
            2 { set via_t [expr {-$offset}] }
            6 { set via_t $offset }
            default { set via_t 0.0 }
        }
        set via_low [spiral::level $across [expr {$via_t - $half}]]
        set via_high [spiral::level $across [expr {$via_t + $half}]]
        set end_t [expr {$via_t + $half}]
    }
    if {$loop} {
        set start_cap [spiral::below 0 $la_high]
        set end_cap [spiral::above 0 [spiral::level 0 $lane_low]]
    } else {
        set start_cap [spiral::above 0 $la_low]
        set end_cap [spiral::below $across $via_high]
    }

    # winding, one convex piece a side
    set winding {}
    for {set k 0} {$k <= $sides} {incr k} {
        lassign [lindex $outers $k] d outer
        set inner [lindex $inners $k 1]
        set planes [list [spiral::below $d $outer] [spiral::above $d $inner]]
        if {$k == 0} {
            lappend planes $start_cap
        } else {
            lassign [lindex $outers [expr {$k - 1}]] pd pv
            lappend planes [spiral::below $pd $pv]
        }
        if {$k == $sides} {
            lappend planes $end_cap
        } else {
            lassign [lindex $outers [expr {$k + 1}]] nd nv
            lappend planes [spiral::below $nd $nv]
        }
        lappend winding [spiral::convex $planes]
    }

    # corners between the sides, named by the lower of their two
    # directions, for the shield's sector edges
    set corners {}
    for {set k 0} {$k < $sides} {incr k} {
        set next [expr {$k + 1}]
        lappend corners [list [lindex $orient [expr {$loop ? $next : $k}]] \
            [spiral::cross [lindex $outers $k] [lindex $outers $next]] \
            [spiral::cross [lindex $inners $k] [lindex $inners $next]]]
    }
    if {$corner_end} { lappend corners $end_corner }

    # LA feed
    set la [spiral::frame_box 6 $la_low $la_high [lindex $inners 0 1] [spiral::level 6 $reach]]

    # LB: underpass from the inner end to its lane, then down past the
    # outer turn, and the stub back on TopMetal2; the loop's own end is LB's
    # feed
    set stub_start [expr {$bottom + $space}]
    set stub_via [expr {$stub_start + $width}]
    set underpass {}
    set vias {}
    if {$loop} {
        set stub [spiral::frame_box 6 [spiral::level 0 $lane_low] [spiral::level 0 $lane_high] \
            [lindex $inners end 1] [spiral::level 6 $reach]]
        set end_x $offset
        set end_y [expr {-([spiral::distance [lindex $outers end]] + [spiral::distance [lindex $inners end]]) / 2.0}]
    } else {
        set end_inner [lindex $inners end 1]
        set end_outer [lindex $outers end 1]
        set inner_via [spiral::via_area $end_d $via_low $via_high $end_inner $end_outer]
        set end_middle [expr {([spiral::distance [list $end_d $end_inner]] + [spiral::distance [list $end_d $end_outer]]) / 2.0}]
        lassign [spiral::frame_point $end_d $end_middle $via_t] end_x end_y
        if {$over_lane} {
            set lane_top [expr {$end_d == 2 ? [spiral::distance [list 2 $end_outer]] : -[spiral::distance [list 6 $end_inner]]}]
        } else {
            set lane_top [expr {$end_y + $half}]
            lappend underpass [spiral::axis_box \
                [expr {min($end_x - $half, $lane_low)}] [expr {$end_y - $half}] \
                [expr {max($end_x + $half, $lane_high)}] [expr {$end_y + $half}]]
        }
        lappend underpass [spiral::axis_box $lane_low -$stub_via $lane_high $lane_top]
        set stub [spiral::axis_box $lane_low -$reach $lane_high -$stub_start]
        set vias [list $inner_via [spiral::axis_box $lane_low -$stub_via $lane_high -$stub_start]]
    }

    # marker: octagon past the ring, and one corridor for both leads
    set octagon {}
    for {set d 0} {$d < 8} {incr d} {
        lappend octagon [spiral::below $d [spiral::level $d $marker]]
    }
    set markers [list [spiral::convex $octagon]]
    lappend markers [spiral::axis_box \
        [expr {-$offset - $half - $rule(corridor)}] -$reach \
        [expr {$offset + $half + $rule(corridor)}] [expr {-$marker + $rule(corridor)}]]

    # shield
    set pattern [dict create strips {} ring {} ties {} hole {} edge {}]
    if {$shield} {
        set leads [dict create 6 [list [expr {-$offset - $half}] [expr {-$offset + $half}] $lane_low $lane_high]]
        if {$corner_end} {
            set base [expr {$end_d == 6 ? $lane_high : 0.0}]
            dict lappend leads $end_d {*}[spiral::end_slots $base $end_t]
        } elseif {!$loop} {
            dict lappend leads $end_d $end_t
        }
        set pattern [spiral::shield $sides $orient $inners $corners $leads $ring_in $ring_out]
    }

    foreach piece $winding { spiral::paint metal7 $piece }
    spiral::paint metal7 $la
    spiral::paint metal7 $stub
    foreach piece $underpass { spiral::paint metal6 $piece }
    foreach via $vias { spiral::paint via6 $via }
    foreach piece $markers { spiral::paint inductor $piece }
    foreach strip [dict get $pattern strips] {
        foreach piece $strip { spiral::paint metal1 $piece }
    }
    foreach piece [dict get $pattern ring] { spiral::paint metal1 $piece }
    if {$shield} { spiral::ring_cut $ring_in $ring_out }
    foreach tie [dict get $pattern ties] { spiral::tie {*}$tie }

    set route [expr {$loop ? "loop" : $over_lane ? "lane" : "across"}]
    set segments [spiral::centre_lines $sides $outers $inners $width $offset $reach \
        [list $end_x $end_y] $route [expr {$stub_start + $half}]]

    set la_end [spiral::lead_end 6 [expr {-$offset - $half}] [expr {-$offset + $half}] $reach]
    set lb_end [spiral::lead_end 6 $lane_low $lane_high $reach]
    set sizes [spiral::deck_sizes $sides $outers $inners $width $gap \
        [list {*}$winding $la $stub {*}$underpass] [list $la_end $lb_end] [expr {$loop ? 1 : 2}]]

    dict create winding $winding la $la stub $stub underpass $underpass vias $vias \
        markers $markers strips [dict get $pattern strips] ring [dict get $pattern ring] \
        la_end $la_end lb_end $lb_end ring_box [list $ring_in $ring_out] sizes $sizes \
        segments $segments outer $bottom hole [dict get $pattern hole] \
        edge [dict get $pattern edge]
}

# centre lines of the current path from LA to LB (um), for the model
#
# The winding's sides meet where their centre lines cross. LA runs up to the
# centre line of side 0, and the last side ends at end. On the route lane
# that is over the inner via on LB's lane, on across over an inner via off
# the lane, from which the underpass runs across to the lane first, and on
# loop at LB's feed, which runs down on TopMetal2.
proc spiral::centre_lines {sides outers inners width offset reach end route stub_via} {
    # over the lane the end lies on it, to the last bit
    if {$route eq "lane"} { set end [list $offset [lindex $end 1]] }

    set centres {}
    for {set k 0} {$k <= $sides} {incr k} {
        set d [lindex $outers $k 0]
        lappend centres [list $d [expr {([distance [lindex $outers $k]] + [distance [lindex $inners $k]]) / 2.0}]]
    }
    set points [list [list -$offset [expr {-[lindex $centres 0 1]}]]]
    for {set k 0} {$k < $sides} {incr k} {
        lappend points [meet [lindex $centres $k] [lindex $centres [expr {$k + 1}]]]
    }
    lappend points $end

    set segments [list [segment [list -$offset -$reach] [lindex $points 0] $width TopMetal2]]
    for {set k 0} {$k <= $sides} {incr k} {
        lappend segments [segment [lindex $points $k] [lindex $points [expr {$k + 1}]] $width TopMetal2]
    }
    if {$route eq "loop"} {
        lappend segments [segment $end [list $offset -$reach] $width TopMetal2]
        return $segments
    }
    lassign $end end_x end_y
    set lane [list $offset $end_y]
    if {$route eq "across"} {
        lappend segments [segment $end $lane $width TopMetal1]
    }
    lappend segments [segment $lane [list $offset -$stub_via] $width TopMetal1]
    lappend segments [segment [list $offset -$stub_via] [list $offset -$reach] $width TopMetal2]
    return $segments
}

proc spiral::segment {from to width layer} {
    dict create from $from to $to width $width layer $layer
}

# crossing of two centre lines {d distance} (um)
proc spiral::meet {a b} {
    lassign $a da ca
    lassign $b db cb
    set angle [expr {atan(1.0)}]
    set ax [expr {cos($da * $angle)}]
    set ay [expr {sin($da * $angle)}]
    set bx [expr {cos($db * $angle)}]
    set by [expr {sin($db * $angle)}]
    set det [expr {$ax * $by - $ay * $bx}]
    if {abs($det) < 1e-9} { error "spiral: centre lines $da and $db are parallel" }
    list [expr {($ca * $by - $cb * $ay) / $det}] [expr {($ax * $cb - $bx * $ca) / $det}]
}

# largest axis-aligned via area inside a frame box, clear of its edges
proc spiral::via_area {d t_low t_high n_low n_high} {
    variable grid
    set across [expr {$d + 2}]
    set t_mid [expr {([distance [list $across $t_low]] + [distance [list $across $t_high]]) / 2.0}]
    set n_mid [expr {([distance [list $d $n_low]] + [distance [list $d $n_high]]) / 2.0}]
    set t_half [expr {([distance [list $across $t_high]] - [distance [list $across $t_low]]) / 2.0}]
    set n_half [expr {([distance [list $d $n_high]] - [distance [list $d $n_low]]) / 2.0}]
    lassign [frame_point $d $n_mid $t_mid] x y
    set x [expr {round($x / $grid)}]
    set y [expr {round($y / $grid)}]
    if {$d % 2} {
        set h [expr {int(floor(min($t_half, $n_half) / sqrt(2.0) / $grid)) - 1}]
        return [list [list [expr {$x - $h}] [expr {$y - $h}]] [list [expr {$x + $h}] [expr {$y - $h}]] \
            [list [expr {$x + $h}] [expr {$y + $h}]] [list [expr {$x - $h}] [expr {$y + $h}]]]
    }
    frame_box $d $t_low $t_high $n_low $n_high
}

# the two corners of a lead's end, on the marker edge
proc spiral::lead_end {d t_low t_high reach} {
    set across [expr {$d + 2}]
    set end [list $d [level $d $reach]]
    list [cross $end [list $across [level $across $t_low]]] [cross $end [list $across [level $across $t_high]]]
}

# patterned ground shield
#
# Each sector holds the strips under the sides of one direction, running
# along that side's normal, so they cross the winding at right angles. A
# sector ends half the sector gap short of the line through the winding's
# corners, and a strip near that line has its inner end cut at 45 degrees
# to follow it. Slots are centred on every lead edge, so no winding edge
# that runs along a strip lies over metal.
proc spiral::shield {sides orient inners corners leads ring_in ring_out} {
    variable rule
    set tan [expr {tan(atan(1.0) / 2)}]
    set cos [expr {cos(atan(1.0) / 2)}]
    set pitch [expr {$rule(strip) + $rule(slot)}]
    set strips {}
    set ring {}
    set ties {}
    set open {}
    set outside {}

    for {set d 0} {$d < 8} {incr d} {

        # sector edges through the corners on either side
        set plus {}
        set minus {}
        foreach corner $corners {
            lassign $corner from outer inner
            foreach point [list $outer $inner] {
                lassign $point x y
                lassign [frame_coords $d [expr {$x * $spiral::grid}] [expr {$y * $spiral::grid}]] n t
                if {$from == $d} { lappend plus [expr {$t - $n * $tan}] }
                if {($from + 1) % 8 == $d} { lappend minus [expr {$t + $n * $tan}] }
            }
        }
        set margin [expr {$rule(sector_gap) / 2.0 / $cos}]
        set plus_edge [expr {[tcl::mathfunc::min {*}$plus] - $margin}]
        set minus_edge [expr {[tcl::mathfunc::max {*}$minus] + $margin}]

        # innermost inner edge of this direction
        set floor {}
        for {set k 0} {$k <= $sides} {incr k} {
            if {[lindex $orient $k] == $d} { lappend floor [distance [lindex $inners $k]] }
        }
        set floor [expr {[tcl::mathfunc::min {*}$floor] - $rule(shield_inside)}]
        lappend open [below $d [level $d $floor]]

        # slot centres
        set centres 0.0
        if {[dict exists $leads $d]} { set centres [lsort -real -unique [dict get $leads $d]] }
        if {$d == 4 && [lsearch -real $centres 0.0] < 0} {
            set centres [lsort -real [linsert $centres 0 0.0]]
        }
        set slots {}
        for {set i 0} {$i < [llength $centres] - 1} {incr i} {
            set low [lindex $centres $i]
            set span [expr {[lindex $centres [expr {$i + 1}]] - $low}]
            set count [expr {max(1, round($span / $pitch))}]
            for {set j 0} {$j < $count} {incr j} {
                lappend slots [expr {$low + $span * $j / $count}]
            }
        }
        lappend slots [lindex $centres end]
        set reach [expr {$ring_out / $cos + $pitch}]
        for {set t [expr {[lindex $centres end] + $pitch}]} {$t < $reach} {set t [expr {$t + $pitch}]} {
            lappend slots $t
        }
        for {set t [expr {[lindex $centres 0] - $pitch}]} {$t > -$reach} {set t [expr {$t - $pitch}]} {
            set slots [linsert $slots 0 $t]
        }

        # strips between slots
        set across [expr {$d + 2}]
        set ring_mid [expr {($ring_in + $ring_out) / 2.0}]
        for {set i 0} {$i < [llength $slots] - 1} {incr i} {
            set low [expr {[lindex $slots $i] + $rule(slot) / 2.0}]
            set high [expr {[lindex $slots [expr {$i + 1}]] - $rule(slot) / 2.0}]
            if {$high - $low < $rule(strip) / 3.0} { continue }
            set n_plus [expr {($high - $plus_edge) / $tan}]
            set n_minus [expr {($minus_edge - $low) / $tan}]
            set step $rule(end_step)
            set low_value [level $across $low up]
            set high_value [level $across $high down]
            set strip_width [expr {([distance [list $across $high_value]] - [distance [list $across $low_value]])}]

            # the ends follow the sector edges at 45 degrees, and keep a
            # square step at the far side, where a bare 45 degree end would
            # meet the strip's side at an acute angle
            set planes [list \
                [above $across $low_value] \
                [below $across $high_value] \
                [above $d [level $d $floor up]] \
                [below $d [level $d $ring_mid]] \
                [below [expr {$d + 1}] [level [expr {$d + 1}] $ring_out]] \
                [below [expr {$d - 1}] [level [expr {$d - 1}] $ring_out]] \
                [above [expr {$d - 1}] [level [expr {$d - 1}] [expr {($n_plus - $high) / sqrt(2.0)}] up]] \
                [above $d [level $d [expr {$n_plus - $strip_width + $step}] up]] \
                [above [expr {$d + 1}] [level [expr {$d + 1}] [expr {($n_minus + $low) / sqrt(2.0)}] up]] \
                [above $d [level $d [expr {$n_minus - $strip_width + $step}] up]]]
            set strip [convex $planes]
            if {[llength $strip] < 3} { continue }
            set strip [list $strip]

            # a strip past the corner of its ring side would meet the next
            # side at 45 degrees and leave a notch under the Metal1 space
            if {max(abs($low), abs($high)) > $ring_in * $tan - $rule(slot) / 2.0} { continue }

            # keep strips that reach under the winding from the ring
            set nearest {}
            foreach piece $strip {
                foreach point $piece {
                    lassign $point x y
                    lappend nearest [lindex [frame_coords $d [expr {$x * $spiral::grid}] [expr {$y * $spiral::grid}]] 0]
                }
            }
            if {[tcl::mathfunc::min {*}$nearest] > $ring_in - 2 * $rule(strip)} { continue }
            lappend strips $strip
        }

        # ring side and its tie
        lappend ring [convex [list \
            [above $d [level $d $ring_in]] [below $d [level $d $ring_out]] \
            [below [expr {$d + 1}] [level [expr {$d + 1}] $ring_out]] \
            [below [expr {$d - 1}] [level [expr {$d - 1}] $ring_out]]]]
        if {$d % 2 == 0} {
            set length [expr {$ring_in * $tan - $rule(tie_end)}]
            set tie_low [expr {$ring_mid - $rule(tie) / 2.0}]
            set tie_high [expr {$ring_mid + $rule(tie) / 2.0}]
            if {$d == 4} {
                set clear [expr {$rule(slot) / 2.0 + $rule(tie_end)}]
                lappend ties [list $d -$length -$clear $tie_low $tie_high] [list $d $clear $length $tie_low $tie_high]
            } else {
                lappend ties [list $d -$length $length $tie_low $tie_high]
            }
        }
    }
    for {set d 0} {$d < 8} {incr d} {
        lappend outside [below $d [level $d $ring_out]]
    }
    dict create strips $strips ring $ring ties $ties hole [convex $open] edge [convex $outside]
}

# slot centres about a winding end at t, in a sector whose slots run at
# their pitch from base
#
# Only the slots next to the end move, so the sector's corners keep the
# strips of a spiral without that end. Slots spread evenly from the end left
# the outer turn's corner bare in some spirals. The strips beside the end
# stay between a third of a strip and 1.77 um wide, because the shield check
# takes only edges up to 2.5 um for the 45 degree ends of strips.
proc spiral::end_slots {base t} {
    variable rule
    set pitch [expr {$rule(strip) + $rule(slot)}]
    if {$t <= $base} { return [list $t] }
    set low [expr {$base + $pitch * floor(($t - $base) / $pitch)}]
    while {$low > $base && ![even_strips [expr {$t - $low}]]} {
        set low [expr {$low - $pitch}]
    }
    set high [expr {$low + $pitch * ceil(($t - $low) / $pitch + 1e-9)}]
    while {![even_strips [expr {$high - $t}]]} {
        set high [expr {$high + $pitch}]
    }
    list [expr {max($low, $base)}] $t $high
}

# whether the shield spreads the span between two slot centres into strips
# that it keeps and whose 45 degree ends pass as strip ends
proc spiral::even_strips {span} {
    variable rule
    set pitch [expr {$rule(strip) + $rule(slot)}]
    set width [expr {$span / max(1, round($span / $pitch)) - $rule(slot)}]
    expr {$width >= $rule(strip) / 3.0 && $width <= $rule(strip_end) / sqrt(2.0)}
}

# the ring's one cut, in the middle of the left side, over a slot
proc spiral::ring_cut {ring_in ring_out} {
    variable rule
    variable dry
    set half [expr {$rule(slot) / 2.0}]
    set box [frame_box 4 [level 6 -$half] [level 6 $half] [level 4 [expr {$ring_in - 1}]] [level 4 [expr {$ring_out + 1}]]]
    if {!$dry} {
        set xs {}
        set ys {}
        foreach point $box {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
        box {*}[um [list [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys]] \
            [list [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]]
        erase metal1
    }
    return $box
}

# substrate tie under a ring side: pSD diffusion and a contact row
proc spiral::tie {d t_low t_high n_low n_high} {
    variable rule
    set across [expr {$d + 2}]
    set inset [expr {($n_high - $n_low - $rule(cont)) / 2.0}]
    set diffusion [frame_box $d [level $across $t_low] [level $across $t_high] [level $d $n_low] [level $d $n_high]]
    set contact [frame_box $d [level $across [expr {$t_low + $rule(cont_act) + $rule(cont)}]] \
        [level $across [expr {$t_high - $rule(cont_act) - $rule(cont)}]] \
        [level $d [expr {$n_low + $inset}]] [level $d [expr {$n_high - $inset}]]]
    paint psd $diffusion
    paint psc $contact
    return $diffusion
}

# sizes of the kit's deck
#
# The deck takes the least TopMetal2 width and space, the number of
# TopMetal2 pieces for the turns, and for d the edges of the core's extent
# that neither touch a pin nor meet such an edge, less the turns' widths and
# spaces. With both pins on the bottom edge only the top edge is left. A
# spiral is two pieces, the winding with LA and the return of LB, and the
# loop of one turn is one, with no turn beside another.
proc spiral::deck_sizes {sides outers inners width space core ends {pieces 2}} {
    variable grid
    set widths [list $width]
    set spaces [list $space]
    for {set k 0} {$k <= $sides} {incr k} {
        set outer [distance [lindex $outers $k]]
        set inner [distance [lindex $inners $k]]
        lappend widths [expr {$outer - $inner}]
        if {$pieces > 1 && $k + 8 <= $sides} {
            lappend spaces [expr {$inner - [distance [lindex $outers [expr {$k + 8}]]]}]
        }
    }

    # the deck measures to the nanometre
    set w [expr {round(1000 * [tcl::mathfunc::min {*}$widths]) / 1000.0}]
    set s [expr {round(1000 * [tcl::mathfunc::min {*}$spaces]) / 1000.0}]

    set xs {}
    set ys {}
    foreach polygon $core {
        foreach point $polygon {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
    }
    set extent [dict create \
        left [tcl::mathfunc::min {*}$xs] right [tcl::mathfunc::max {*}$xs] \
        bottom [tcl::mathfunc::min {*}$ys] top [tcl::mathfunc::max {*}$ys]]
    set touched {}
    foreach side {left right bottom top} {
        set axis [expr {$side in {left right} ? 0 : 1}]
        foreach end $ends {
            foreach point $end {
                if {[lindex $point $axis] == [dict get $extent $side]} { lappend touched $side }
            }
        }
    }
    set opposite {left right right left bottom top top bottom}
    set sum 0
    foreach side {left right bottom top} {
        if {$side in $touched} { continue }
        set neighbours [lsearch -all -inline -not -exact {left right bottom top} $side]
        set neighbours [lsearch -all -inline -not -exact $neighbours [dict get $opposite $side]]
        set blocked 0
        foreach neighbour $neighbours {
            if {$neighbour in $touched} { set blocked 1 }
        }
        if {$blocked} { continue }
        set length [expr {$side in {left right}
            ? [dict get $extent top] - [dict get $extent bottom]
            : [dict get $extent right] - [dict get $extent left]}]
        set sum [expr {$sum + $length}]
    }
    set d [expr {$sum * $grid - 2 * ($pieces - 1) * $s - 2 * $pieces * $w}]
    dict create w $w s $s d [expr {round(1000 * max($d, 0.0)) / 1000.0}] nr_r $pieces
}

# port boxes: LA and LB just inside their lead ends, GND on the ring's
# right side
proc spiral::ports {geometry} {
    variable grid
    set ports {}
    foreach name {LA LB} key {la_end lb_end} {
        lassign [dict get $geometry $key] a b
        set x [expr {([lindex $a 0] + [lindex $b 0]) / 2.0 * $grid}]
        set y [expr {([lindex $a 1] + [lindex $b 1]) / 2.0 * $grid}]
        set dx [expr {[lindex $b 0] - [lindex $a 0]}]
        set dy [expr {[lindex $b 1] - [lindex $a 1]}]
        set length [expr {hypot($dx, $dy)}]

        # inwards is the end edge turned a quarter, as the lead runs
        # anticlockwise from a to b
        set x [expr {$x - 0.5 * $dy / $length}]
        set y [expr {$y + 0.5 * $dx / $length}]
        lappend ports $name [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    }
    lassign [dict get $geometry ring_box] ring_in ring_out
    set middle [expr {($ring_in + $ring_out) / 2.0}]
    lappend ports GND [list [expr {$middle - 0.5}] -0.5 [expr {$middle + 0.5}] 0.5]
    return $ports
}

# sizes beside the GDS, read by the extraction and the schematic test
proc spiral::write_sizes {file cell parameters sizes} {
    set fd [open $file w]
    puts $fd "# written by lib/spiral.tcl for $cell"
    puts $fd "cell $cell"
    foreach {key value} $parameters { puts $fd "$key $value" }
    foreach key {w s d nr_r} {
        puts $fd "deck_$key [expr {$key eq "nr_r" ? [dict get $sizes $key] : [format %.3f [dict get $sizes $key]]}]"
    }
    close $fd
}

# a signed-off spiral cell: the spiral, its port labels and its sizes file
proc spiral::cell {cell parameters sizes_file} {
    set spiral [spiral_oct {*}[dict values $parameters]]
    set index 1
    foreach {name box} [ports $spiral] {
        leaf::pin $name [expr {$name eq "GND" ? "m1" : "m7"}] {*}$box $index
        incr index
    }
    write_sizes $sizes_file $cell $parameters [dict get $spiral sizes]
    return $spiral
}
