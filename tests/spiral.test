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

test spiral-size-1.1 "turns not a multiple of 1/8" -body {
    spiral_oct 1.1 10.0 3.0 80.0 20.0
} -returnCodes error -result {spiral: turns must be a multiple of 1/8 from 1 up, not 1.1}

test spiral-size-1.2 "under one turn" -body {
    spiral_oct 0.875 10.0 3.0 80.0 20.0
} -returnCodes error -result {spiral: turns must be a multiple of 1/8 from 1 up, not 0.875}

test spiral-size-1.3 "width off the grid" -body {
    spiral_oct 1.5 10.002 3.0 80.0 20.0
} -returnCodes error -result {spiral: width 10.002 is not a positive multiple of 5 nm}

test spiral-size-1.4 "feed that ends inside the ring" -body {
    spiral_oct 1.5 10.0 3.0 80.0 11.0
} -returnCodes error -result {spiral: feed 11.0 does not reach past the shield ring}

test spiral-size-1.5 "turns that fill the centre" -body {
    spiral_oct 4.0 10.0 3.0 80.0 20.0
} -returnCodes error -result {spiral: 4.0 turns of pitch 13.0 do not fit in radius 80.0}

test spiral-grid-1.1 "every eighth of a turn stays on the grid and at 45 degrees" -body {
    set bad {}
    for {set eighths 8} {$eighths <= 24} {incr eighths} {
        set turns [expr {$eighths / 8.0}]
        set found [off_grid_or_angle [spiral_oct $turns 10.0 3.0 100.0 20.0]]
        if {[llength $found]} { lappend bad $turns [lindex $found 0] }
    }
    set bad
} -result {}

test spiral-deck-1.1 "sizes of the thesis octagon" -body {
    dict get [spiral_oct 1.5 10.0 3.0 80.0 20.0] sizes
} -result {w 9.998 s 2.998 d 88.832 nr_r 2}

test spiral-deck-1.2 "d follows the outer width, not the turns" -body {
    list [dict get [spiral_oct 2.0 10.0 3.0 100.0 20.0] sizes d] [dict get [spiral_oct 2.5 10.0 3.0 100.0 20.0] sizes d]
} -result {125.792 125.792}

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

foreach cell {spiral_oct spiral_oct_2t} {
    test spiral-schematic-$cell "the schematic gives the sizes the deck measures" -body {
        set spiral [spiral_oct {*}[dict values [cell_parameters $cell]]]
        set sizes [dict get $spiral sizes]
        expr {[schematic_sizes $cell] eq [list w [dict get $sizes w] s [dict get $sizes s] \
            d [dict get $sizes d] nr_r [dict get $sizes nr_r]]}
    } -result 1
}

set spiral::dry 0
