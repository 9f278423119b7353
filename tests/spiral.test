package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {leaf spiral} { source [file join $root lib $part.tcl] }

# geometry only: nothing is painted while dry
set spiral::dry 1

proc all_polygons {spiral} {
    set polygons [concat [dict get $spiral winding] [list [dict get $spiral la] [dict get $spiral stub]] \
        [dict get $spiral underpass] [dict get $spiral vias] [dict get $spiral markers] \
        [dict get $spiral ring]]
    foreach strip [dict get $spiral strips] { lappend polygons {*}$strip }
    return $polygons
}

# every vertex an integer of 5 nm and every edge at a multiple of 45 degrees
proc off_grid_or_angle {spiral} {
    set bad {}
    foreach polygon [all_polygons $spiral] {
        set count [llength $polygon]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $polygon $i] x1 y1
            lassign [lindex $polygon [expr {($i + 1) % $count}]] x2 y2
            if {![string is entier $x1] || ![string is entier $y1]} { lappend bad [list $x1 $y1] }
            set dx [expr {abs($x2 - $x1)}]
            set dy [expr {abs($y2 - $y1)}]
            if {$dx != 0 && $dy != 0 && $dx != $dy} { lappend bad [list $x1 $y1 $x2 $y2] }
        }
    }
    return $bad
}

# whether a point (5 nm units) lies on a convex polygon or its edge
proc on_polygon {polygon x y} {
    set count [llength $polygon]
    set sign 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $polygon $i] x1 y1
        lassign [lindex $polygon [expr {($i + 1) % $count}]] x2 y2
        set cross [expr {($x2 - $x1) * ($y - $y1) - ($y2 - $y1) * ($x - $x1)}]
        if {abs($cross) < 1e-6} { continue }
        set side [expr {$cross > 0 ? 1 : -1}]
        if {$sign && $side != $sign} { return 0 }
        set sign $side
    }
    return 1
}

# every centre line on drawn metal of its layer, from the LA end to the LB
# end without a gap
proc path_problems {spiral} {
    set layers [dict create \
        TopMetal2 [list {*}[dict get $spiral winding] [dict get $spiral la] [dict get $spiral stub]] \
        TopMetal1 [dict get $spiral underpass]]
    set problems {}
    set previous {}
    foreach segment [dict get $spiral segments] {
        lassign [dict get $segment from] x1 y1
        lassign [dict get $segment to] x2 y2
        if {$previous ne "" && hypot([lindex $previous 0] - $x1, [lindex $previous 1] - $y1) > 1e-9} {
            lappend problems "a gap at $x1 $y1"
        }
        set previous [list $x2 $y2]
        set layer [dict get $segment layer]
        foreach f {0.0 0.01 0.5 0.99 1.0} {
            set x [expr {($x1 + $f * ($x2 - $x1)) / 0.005}]
            set y [expr {($y1 + $f * ($y2 - $y1)) / 0.005}]
            set covered 0
            foreach piece [dict get $layers $layer] {
                if {[on_polygon $piece $x $y]} { set covered 1; break }
            }
            if {!$covered} { lappend problems "$layer off its metal at $x $y" }
        }
    }
    set first [dict get [lindex [dict get $spiral segments] 0] from]
    foreach key {la_end lb_end} point [list $first $previous] {
        lassign [dict get $spiral $key] a b
        set x [expr {([lindex $a 0] + [lindex $b 0]) * 0.0025}]
        set y [expr {([lindex $a 1] + [lindex $b 1]) * 0.0025}]
        if {hypot($x - [lindex $point 0], $y - [lindex $point 1]) > 1e-6} {
            lappend problems "the path ends at $point, not at $key"
        }
    }
    return $problems
}

# the end of the last side: the one edge square to both of its long sides
proc end_edge {piece} {
    set count [llength $piece]
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $piece $i] x1 y1
        lassign [lindex $piece [expr {($i + 1) % $count}]] x2 y2
        lappend edges [list $x1 $y1 $x2 $y2]
    }
    foreach edge $edges {
        lassign $edge x1 y1 x2 y2
        set square 0
        foreach other $edges {
            lassign $other u1 v1 u2 v2
            if {($x2 - $x1) * ($u2 - $u1) + ($y2 - $y1) * ($v2 - $v1) == 0} { incr square }
        }
        if {$square == 2} { return [list [list $x1 $y1] [list $x2 $y2]] }
    }
    error "no square end in $piece"
}

proc cell_parameters {cell} {
    dict get $spiral::cells $cell
}

proc schematic_sizes {cell} {
    set fd [open [file join $::root xschem $cell.sch]]
    set text [read $fd]
    close $fd
    set sizes {}
    foreach key {w s d nr_r} {
        regexp "\n$key=(\[^\n\]+)\n" $text -> value
        lappend sizes $key [string trimright $value u]
    }
    return $sizes
}

test spiral-line-1.1 "diagonal lines meet on the grid" -body {
    spiral::cross {1 1000} {3 200}
} -result {400 600}

test spiral-line-1.2 "odd diagonal values meet off the grid" -body {
    spiral::cross {1 1001} {3 200}
} -returnCodes error -result {spiral: lines 1/1001 and 3/200 meet off the grid}

test spiral-line-1.3 "diagonal levels are even, in either rounding" -body {
    list [spiral::level 1 10.0] [spiral::level 1 10.0 up] [spiral::level 1 10.0 down] [spiral::level 0 10.0]
} -result {2828 2830 2828 2000}

test spiral-line-2.1 "a square cut by a diagonal keeps exact corners" -body {
    spiral::convex [list [spiral::above 0 0] [spiral::below 0 100] [spiral::above 2 0] \
        [spiral::below 2 100] [spiral::below 1 150]]
} -result {{100 0} {100 50} {50 100} {0 100} {0 0}}

test spiral-line-2.2 "half-planes that share nothing give nothing" -body {
    spiral::convex [list [spiral::above 0 100] [spiral::below 0 50]]
} -result {}

test spiral-size-1.1 "turns not a multiple of 1/16" -body {
    spiral_oct 1.1 10.0 3.0 80.0 20.0
} -returnCodes error -result {spiral: turns must be a multiple of 1/16 from 1 up, not 1.1}

test spiral-size-1.2 "under one turn" -body {
    spiral_oct 0.9375 10.0 3.0 80.0 20.0
} -returnCodes error -result {spiral: turns must be a multiple of 1/16 from 1 up, not 0.9375}

test spiral-size-1.6 "a thirty-second of a turn" -body {
    spiral_oct 1.53125 10.0 3.0 80.0 20.0
} -returnCodes error -result {spiral: turns must be a multiple of 1/16 from 1 up, not 1.53125}

test spiral-size-1.3 "width off the grid" -body {
    spiral_oct 1.5 10.002 3.0 80.0 20.0
} -returnCodes error -result {spiral: width 10.002 is not a positive multiple of 5 nm}

test spiral-size-1.4 "feed that ends inside the ring" -body {
    spiral_oct 1.5 10.0 3.0 80.0 11.0
} -returnCodes error -result {spiral: feed 11.0 does not reach past the shield ring}

test spiral-size-1.5 "turns that fill the centre" -body {
    spiral_oct 4.0 10.0 3.0 80.0 20.0
} -returnCodes error -result {spiral: 4.0 turns of pitch 13.0 do not fit in radius 80.0}

test spiral-grid-1.1 "every sixteenth of a turn stays on the grid and at 45 degrees" -body {
    set bad {}
    foreach sizes {{10.0 3.0 100.0 20.0} {10.005 3.005 100.0 20.0}} {
        for {set sixteenths 16} {$sixteenths <= 48} {incr sixteenths} {
            set turns [expr {$sixteenths / 16.0}]
            set found [off_grid_or_angle [spiral_oct $turns {*}$sizes]]
            if {[llength $found]} { lappend bad $turns $sizes [lindex $found 0] }
        }
    }
    set bad
} -result {}

# the path of the current

test spiral-path-1.1 "every centre line lies on its drawn layer and the path runs from LA to LB" -body {
    set problems {}
    set cases [dict values $spiral::cells]
    lappend cases {turns 1 width 15.0 space 3.0 radius 150.0 feed 20.0} \
        {turns 1.3125 width 10.0 space 3.0 radius 80.0 feed 20.0} \
        {turns 2.1875 width 10.0 space 3.0 radius 100.0 feed 20.0} \
        {turns 2 width 15.0 space 3.0 radius 110.0 feed 20.0}
    for {set sixteenths 16} {$sixteenths <= 40} {incr sixteenths} {
        lappend cases [list turns [expr {$sixteenths / 16.0}] width 10.0 space 3.0 radius 100.0 feed 20.0]
    }
    foreach parameters $cases {
        foreach problem [path_problems [spiral_oct {*}[dict values $parameters]]] {
            lappend problems "[dict get $parameters turns] turns: $problem"
        }
    }
    set problems
} -result {}

test spiral-path-1.2 "one turn is a loop on TopMetal2 alone, leaving LA away from LB" -body {
    set spiral [spiral_oct 1 15.0 3.0 150.0 20.0]
    set segments [dict get $spiral segments]
    set layers {}
    foreach segment $segments { lappend layers [dict get $segment layer] }
    lassign [dict get [lindex $segments 1] from] x1
    lassign [dict get [lindex $segments 1] to] x2
    list [dict get $spiral underpass] [dict get $spiral vias] [llength $segments] \
        [lsort -unique $layers] [expr {$x2 < $x1}]
} -result {{} {} 11 TopMetal2 1}

test spiral-path-1.3 "the loop's ends lie a space apart on the bottom side" -body {
    set winding [dict get [spiral_oct 1 15.0 3.0 150.0 20.0] winding]
    set xs {}
    foreach piece [list [lindex $winding 0] [lindex $winding end]] {
        set x {}
        foreach point $piece { lappend x [lindex $point 0] }
        lappend xs [tcl::mathfunc::max {*}$x] [tcl::mathfunc::min {*}$x]
    }
    list [lindex $xs 0] [lindex $xs 3] [llength $winding]
} -result {-300 300 9}

test spiral-path-2.1 "an odd sixteenth ends square and holds the inner via, joined across to the lane" -body {
    set result {}
    foreach turns {1.0625 1.3125 1.5625 2.1875} {
        set spiral [spiral_oct $turns 10.0 3.0 100.0 20.0]
        set last [lindex [dict get $spiral winding] end]
        set via [lindex [dict get $spiral vias] 0]
        set inside 1
        foreach point $via {
            if {![on_polygon $last {*}$point]} { set inside 0 }
        }
        lappend result [llength $last] $inside [llength [dict get $spiral underpass]]
    }
    set result
} -result {4 1 2 4 1 2 4 1 2 4 1 2}

test spiral-path-2.2 "turns between one and one and a half keep the decaying radius and the underpass" -body {
    set spiral [spiral_oct 1.125 10.0 3.0 100.0 20.0]
    set winding [dict get $spiral winding]
    list [llength $winding] [llength [dict get $spiral vias]] [dict get $spiral sizes nr_r] \
        [expr {[lindex $winding 0 0 1] < [lindex $winding 8 0 1]}]
} -result {10 2 2 1}

test spiral-deck-1.1 "sizes of the thesis octagon" -body {
    dict get [spiral_oct 1.5 10.0 3.0 80.0 20.0] sizes
} -result {w 9.998 s 2.998 d 88.832 nr_r 2}

test spiral-deck-1.2 "d follows the outer width, not the turns" -body {
    list [dict get [spiral_oct 2.0 10.0 3.0 100.0 20.0] sizes d] [dict get [spiral_oct 2.5 10.0 3.0 100.0 20.0] sizes d]
} -result {125.792 125.792}

test spiral-deck-1.3 "one turn is one piece, and d is its outer width less two widths" -body {
    set spiral [spiral_oct 1 15.0 3.0 150.0 20.0]
    set xs {}
    foreach point [lindex [dict get $spiral winding] 6] { lappend xs [lindex $point 0] }
    set outer [expr {[tcl::mathfunc::max {*}$xs] * 0.005}]
    set sizes [dict get $spiral sizes]
    list $sizes [format %.3f [expr {2 * $outer - 2 * [dict get $sizes w]}]]
} -result {{w 14.998 s 3.0 d 247.164 nr_r 1} 247.164}

test spiral-deck-1.4 "the thesis's 0.4 nH and 1.0 nH octagons" -body {
    list [dict get [spiral_oct 1.3125 10.0 3.0 80.0 20.0] sizes] [dict get [spiral_oct 2.1875 10.0 3.0 100.0 20.0] sizes]
} -result {{w 9.998 s 3.0 d 88.828 nr_r 2} {w 9.998 s 2.998 d 125.792 nr_r 2}}

test spiral-deck-2.1 "pins on the bottom edge leave the top edge" -body {
    spiral::deck_sizes 0 {{6 0}} {{6 -2000}} 10.0 3.0 {{{0 0} {20000 0} {20000 10000} {0 10000}}} \
        {{{1000 0} {2000 0}} {{3000 0} {4000 0}}}
} -result {w 10.0 s 3.0 d 54.0 nr_r 2}

test spiral-deck-2.2 "pins on the top edge leave the bottom edge" -body {
    spiral::deck_sizes 0 {{6 0}} {{6 -2000}} 10.0 3.0 {{{0 0} {20000 0} {20000 10000} {0 10000}}} \
        {{{1000 10000} {2000 10000}} {{3000 10000} {4000 10000}}}
} -result {w 10.0 s 3.0 d 54.0 nr_r 2}

test spiral-deck-2.4 "a pin at a corner touches two edges" -body {
    dict get [spiral::deck_sizes 0 {{6 0}} {{6 -2000}} 10.0 3.0 {{{0 0} {20000 0} {20000 10000} {0 10000}}} \
        {{{0 0} {1000 0}} {{3000 0} {4000 0}}}] d
} -result 0.0

test spiral-deck-2.5 "one piece takes one turn's width and no space" -body {
    spiral::deck_sizes 0 {{6 0}} {{6 -2000}} 10.0 3.0 {{{0 0} {20000 0} {20000 10000} {0 10000}}} \
        {{{1000 0} {2000 0}} {{3000 0} {4000 0}}} 1
} -result {w 10.0 s 3.0 d 80.0 nr_r 1}

test spiral-deck-2.3 "pins on two edges leave nothing, in either order" -body {
    set core {{{0 0} {20000 0} {20000 10000} {0 10000}}}
    list [dict get [spiral::deck_sizes 0 {{6 0}} {{6 -2000}} 10.0 3.0 $core \
              {{{1000 0} {2000 0}} {{3000 10000} {4000 10000}}}] d] \
         [dict get [spiral::deck_sizes 0 {{6 0}} {{6 -2000}} 10.0 3.0 $core \
              {{{3000 10000} {4000 10000}} {{1000 0} {2000 0}}}] d]
} -result {0.0 0.0}

test spiral-shield-1.1 "ring cut once, four ties split around it" -body {
    set spiral [spiral_oct 1.5 10.0 3.0 80.0 20.0]
    list [llength [dict get $spiral ring]] [llength [dict get $spiral strips]]
} -result {8 192}

test spiral-shield-1.2 "without a shield only Metal1 and Activ are left out" -body {
    set shielded [spiral_oct 1.5 10.0 3.0 80.0 20.0]
    set bare [spiral_oct 1.5 10.0 3.0 80.0 20.0 0]
    set same {}
    foreach key [dict keys $shielded] {
        if {[dict get $shielded $key] eq [dict get $bare $key]} { lappend same $key }
    }
    list [lsort $same] [dict get $bare strips] [dict get $bare ring] [dict get $bare hole] [dict get $bare edge]
} -result {{la la_end lb_end markers outer ring_box segments sizes stub underpass vias winding} {} {} {} {}}

test spiral-shield-1.3 "a slot is centred on each end of the loop and on an odd sixteenth's end" -body {
    set result {}
    foreach turns {1 1.0625 1.3125 1.5625 2.1875} {
        set spiral [spiral_oct $turns 10.0 3.0 100.0 20.0]
        if {$turns == 1} {
            set edges [list [list -300 -18000] [list -300 -16600] [list 300 -18000] [list 300 -16600]]
        } else {
            set edges [end_edge [lindex [dict get $spiral winding] end]]
        }
        set bare 1
        foreach {a b} $edges {
            lassign $a x1 y1
            lassign $b x2 y2
            for {set i 0} {$i <= 20} {incr i} {
                set x [expr {$x1 + ($x2 - $x1) * $i / 20.0}]
                set y [expr {$y1 + ($y2 - $y1) * $i / 20.0}]
                foreach strip [dict get $spiral strips] {
                    foreach piece $strip {
                        if {[on_polygon $piece $x $y]} { set bare 0 }
                    }
                }
            }
        }
        lappend result $bare
    }
    set result
} -result {1 1 1 1 1}

foreach cell {spiral_oct spiral_oct_2t} {
    test spiral-schematic-$cell "the schematic gives the sizes the deck measures" -body {
        set spiral [spiral_oct {*}[dict values [cell_parameters $cell]]]
        set sizes [dict get $spiral sizes]
        expr {[schematic_sizes $cell] eq [list w [dict get $sizes w] s [dict get $sizes s] \
            d [dict get $sizes d] nr_r [dict get $sizes nr_r]]}
    } -result 1
}

# a size that fits must draw; the shield's sector corners meet here
test spiral-size-3.1 "1.5 turns of 12.5 um at 91 um draw like their neighbours at 90.5 and 91.5 um" -body {
    lmap radius {90.5 91.0 91.5} {catch {spiral_oct 1.5 12.5 3.0 $radius 20.0}}
} -result {0 0 0}

set spiral::dry 0
