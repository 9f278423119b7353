package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib place.tcl]
set cases [file join $here cases]

# non-square pitch of the mirror unit cell, um
set pitch_x 1.89
set pitch_y 5.84

proc cell_counts {grid} {
    set counts {}
    foreach row $grid {
        foreach name $row { dict incr counts $name }
    }
    lsort -stride 2 -index 0 $counts
}

proc swap_cells {grid first second} {
    set a [lindex $grid {*}$first]
    lset grid {*}$first [lindex $grid {*}$second]
    lset grid {*}$second $a
    return $grid
}

proc segment_names {pairs} {
    lmap pair $pairs { lindex $pair 0 }
}

# common centroid at several sizes: centred within 1 nm, counts kept
set sizes {
    {ref 2 out0 2 out1 4 out2 8 out3 16} 4 8
    {ref 2 out0 2 out1 4 out2 8 out3 16 out4 32} 8 8
    {ref 4 a 12 b 20} 6 6
    {ref 2 a 30 b 4 c 12} 6 8
    {ref 2 a 2} 1 4
    {ref 1 a 12 b 12} 5 5
}
set case 0
foreach {counts rows cols} $sizes {
    incr case
    test place-centroid-1.$case "cc_grid $rows x $cols is centred" -body {
        place::off_centre [place::cc_grid $counts $rows $cols] $pitch_x $pitch_y 0.001
    } -result {}
    test place-count-1.$case "cc_grid $rows x $cols keeps every count" -body {
        cell_counts [place::cc_grid $counts $rows $cols]
    } -result [lsort -stride 2 -index 0 $counts]
}

test place-centroid-3.1 "cc_grid reproduces the demo layout" -body {
    set grid [dict get [place::read_list [file join $cases mirror_cc_demo.place]] grid]
    set inner [lmap row [lrange $grid 1 end-1] { lrange $row 1 end-1 }]
    expr {$inner eq [place::cc_grid {ref 2 out0 2 out1 4 out2 8 out3 16} 4 8]}
} -result 1

# unequal counts in both orders, exact up to rounding
test place-centroid-2.1 "short segment last" -body {
    place::off_centre [place::cc_grid {ref 2 a 6 b 2} 2 5] $pitch_x $pitch_y 1e-12
} -result {}

test place-centroid-2.2 "short segment first" -body {
    place::off_centre [place::cc_grid {ref 2 b 2 a 6} 2 5] $pitch_x $pitch_y 1e-12
} -result {}

# odd counts
test place-odd-1.1 "odd reference takes the centre cell" -body {
    lindex [place::cc_grid {ref 1 a 4 b 4} 3 3] 1 1
} -result ref

test place-odd-1.2 "odd segment after the reference takes the centre cell" -body {
    set grid [place::cc_grid {ref 2 a 5 b 2} 3 3]
    list [lindex $grid 1 1] [place::off_centre $grid $pitch_x $pitch_y 0.001]
} -result {a {}}

test place-odd-2.1 "two odd segments on an even grid" -body {
    place::cc_grid {a 3 b 5} 2 4
} -returnCodes error -match glob -result {place: odd counts (a, b) cannot share*}

test place-odd-2.2 "three odd segments on an odd grid" -body {
    place::cc_grid {a 3 b 3 c 3} 3 3
} -returnCodes error -match glob -result {place: odd counts (a, b, c) cannot share*}

test place-odd-2.3 "two odd segments on an even grid" -body {
    place::cc_grid {a 3 b 5} 2 4
} -returnCodes error -match glob -result {place: odd counts (a, b) cannot share*}

test place-odd-2.4 "one odd segment cannot fill an even grid" -body {
    place::cc_grid {a 3 b 4} 2 4
} -returnCodes error -result {place: 7 units do not fill 2 x 4}

# one ref cell moved a pitch right and up: ref off by half the step
set demo [place::cc_grid {ref 2 out0 2 out1 4 out2 8 out3 16} 4 8]
set moved [swap_cells $demo {2 4} {3 5}]
set offset [expr {hypot($pitch_x / 2, $pitch_y / 2)}]

test place-tolerance-1.1 "swap moves ref and out3" -body {
    list [lindex $demo 2 4] [lindex $demo 3 5]
} -result {ref out3}

test place-tolerance-1.2 "reported just under the offset" -body {
    segment_names [place::off_centre $moved $pitch_x $pitch_y [expr {$offset - 0.0005}]]
} -result ref

test place-tolerance-1.3 "reported offset is the moved centroid" -body {
    set worst [lindex [place::off_centre $moved $pitch_x $pitch_y 0.001] 0]
    expr {abs([lindex $worst 1] - $offset) < 1e-9}
} -result 1

test place-tolerance-1.4 "not reported just over the offset" -body {
    place::off_centre $moved $pitch_x $pitch_y [expr {$offset + 0.0005}]
} -result {}

# worst first whichever segment comes first in the grid
test place-tolerance-2.1 "worse segment found second" -body {
    segment_names [place::off_centre {{b a b b b a}} 1.0 1.0 0.001]
} -result {a b}

test place-tolerance-2.2 "worse segment found first" -body {
    segment_names [place::off_centre {{a b b b a b}} 1.0 1.0 0.001]
} -result {a b}

test place-tolerance-2.3 "offsets of the two segments" -body {
    lmap pair [place::off_centre {{b a b b b a}} 1.0 1.0 0.001] { lindex $pair 1 }
} -result {0.5 0.25}

# interdigitated pair
set case 0
foreach fingers {2 4 6} {
    incr case
    test place-interdigit-1.$case "ABBA with $fingers fingers a side" -body {
        set grid [place::id_row $fingers]
        list [cell_counts $grid] [place::off_centre $grid $pitch_x $pitch_y 1e-12]
    } -result [list [list A $fingers B $fingers] {}]
}

test place-interdigit-1.4 "ABBA pattern" -body {
    place::id_row 4 p n
} -result {{p n n p p n n p}}

test place-interdigit-2.1 "odd fingers" -body {
    place::id_row 3
} -returnCodes error -match glob -result {place: *even number of fingers*}

test place-interdigit-2.2 "one finger" -body {
    place::id_row 1
} -returnCodes error -match glob -result {place: *even number of fingers*}

# dummy ring
test place-dummy-1.1 "ring of dummies around the grid" -body {
    set grid [place::add_dummies [place::cc_grid {ref 2 a 6 b 2} 2 5]]
    list [lindex $grid 0] [lindex $grid end] [lmap row $grid { list [lindex $row 0] [lindex $row end] }]
} -result [list [lrepeat 7 dummy] [lrepeat 7 dummy] [lrepeat 4 {dummy dummy}]]

test place-dummy-1.2 "inner grid unchanged" -body {
    set grid [place::cc_grid {ref 2 a 6 b 2} 2 5]
    set inner [lmap row [lrange [place::add_dummies $grid] 1 end-1] { lrange $row 1 end-1 }]
    expr {$inner eq $grid}
} -result 1

test place-dummy-1.3 "centroids kept" -body {
    set grid [place::add_dummies $demo]
    list [lsort [place::segments $grid]] [place::off_centre $grid $pitch_x $pitch_y 0.001]
} -result {{out0 out1 out2 out3 ref} {}}

test place-dummy-1.4 "centroids kept off centre" -body {
    set grid [place::add_dummies $moved 2]
    expr {[place::off_centre $grid $pitch_x $pitch_y 0.001] eq [place::off_centre $moved $pitch_x $pitch_y 0.001]}
} -result 1

# placement list
test place-list-1.1 "format" -body {
    place::format_list pair {{a b} {b a}} 1.890 5.840
} -result "cell pair pitch 1.890 5.840\nrow 0 a b\nrow 1 b a\n"

test place-list-1.2 "format then parse" -body {
    set grid [place::add_dummies $demo]
    set list [place::parse_list [place::format_list mirror $grid $pitch_x $pitch_y]]
    list [dict get $list cell] [dict get $list pitch_x] [dict get $list pitch_y] \
        [expr {[dict get $list grid] eq $grid}]
} -result {mirror 1.89 5.84 1}

test place-list-1.3 "write then read" -setup {
    close [file tempfile file .place]
} -body {
    place::write_list $file mirror $demo $pitch_x $pitch_y
    expr {[dict get [place::read_list $file] grid] eq $demo}
} -cleanup {
    file delete $file
} -result 1

test place-list-2.1 "demo list has 6 rows of 10" -body {
    set grid [dict get [place::read_list [file join $cases mirror_cc_demo.place]] grid]
    list [llength $grid] [lsort -unique [lmap row $grid { llength $row }]]
} -result {6 10}

test place-list-2.2 "demo list header" -body {
    set list [place::read_list [file join $cases mirror_cc_demo.place]]
    list [dict get $list cell] [dict get $list pitch_x] [dict get $list pitch_y]
} -result {mirror_cc_demo 1.890 5.840}

test place-list-2.3 "demo list is centred" -body {
    set list [place::read_list [file join $cases mirror_cc_demo.place]]
    place::off_centre [dict get $list grid] [dict get $list pitch_x] [dict get $list pitch_y] 0.001
} -result {}

test place-list-2.4 "demo list counts" -body {
    cell_counts [dict get [place::read_list [file join $cases mirror_cc_demo.place]] grid]
} -result {dummy 28 out0 2 out1 4 out2 8 out3 16 ref 2}

# garbled lists
test place-list-3.1 "missing file" -body {
    place::read_list [file join $cases no_such_file.place]
} -returnCodes error -match glob -result {place: cannot read *}

test place-list-3.2 "empty file" -body {
    place::read_list [file join $cases garbled_empty.place]
} -returnCodes error -result {place: placement list has no rows}

test place-list-3.3 "header only" -body {
    place::read_list [file join $cases garbled_no_rows.place]
} -returnCodes error -result {place: placement list has no rows}

test place-list-3.4 "header without a second pitch" -body {
    place::read_list [file join $cases garbled_header.place]
} -returnCodes error -match glob -result {place: bad header *}

test place-list-3.5 "row with the wrong length" -body {
    place::read_list [file join $cases garbled_row_length.place]
} -returnCodes error -result {place: row 1 has 9 cells, not 10}

test place-list-3.6 "row number out of order" -body {
    place::read_list [file join $cases garbled_row_order.place]
} -returnCodes error -match glob -result {place: bad row line 'row 4 *}

test place-list-3.7 "non-numeric pitch" -body {
    place::read_list [file join $cases garbled_pitch_word.place]
} -returnCodes error -match glob -result {place: bad header *}

test place-list-3.8 "NaN pitch" -body {
    place::read_list [file join $cases garbled_pitch_nan.place]
} -returnCodes error -match glob -result {place: bad header *}

test place-list-3.9 "infinite pitch" -body {
    place::read_list [file join $cases garbled_pitch_inf.place]
} -returnCodes error -match glob -result {place: bad header *}

test place-list-3.10 "bad cell name" -body {
    place::read_list [file join $cases garbled_cell_name.place]
} -returnCodes error -result {place: bad cell name 'out-0' in row 2}

test place-list-3.11 "cell name with a space" -body {
    place::read_list [file join $cases garbled_header_name.place]
} -returnCodes error -match glob -result {place: bad header *}

test place-list-3.12 "hexadecimal pitch" -body {
    place::read_list [file join $cases garbled_pitch_hex.place]
} -returnCodes error -match glob -result {place: bad header *}

test place-mirror-1.1 "A left of the axis, B right, dummies outside" -body {
    place::mirror_row 2 1
} -result {{dummy A A B B dummy}}

test place-mirror-1.2 "no dummies" -body {
    place::mirror_row 1 0
} -result {{A B}}

test place-mirror-1.3 "no units" -body {
    place::mirror_row 0 1
} -returnCodes error -result {place: a mirrored pair needs at least one unit a side}

test place-mirror-1.4 "a fraction of a unit" -body {
    place::mirror_row 1.5 1
} -returnCodes error -result {place: units must be a whole number}

test place-mirror-1.5 "negative dummies" -body {
    place::mirror_row 2 -1
} -returnCodes error -result {place: dummies must be a whole number}

test place-mirror-1.6 "the mirrored row is point symmetric by segment" -body {
    set grid [place::mirror_row 3 2]
    lassign [place::centroid $grid A 4.04 3.24] ax ay
    lassign [place::centroid $grid B 4.04 3.24] bx by
    list [expr {abs($ax + $bx) < 1e-9}] [expr {$ax < 0}]
} -result {1 1}

cleanupTests
