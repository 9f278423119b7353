namespace eval place {
    variable name {^[A-Za-z][A-Za-z0-9_]*$}
}

# grid cell centres in pitch units, origin at the array centre
proc place::centre_offset {index count} {
    expr {$index - ($count - 1) / 2.0}
}

# common-centroid grid from segment counts
#
# Cells are handed out in point-symmetric pairs, innermost first, so every
# segment with an even count has its centroid exactly at the centre. The
# first segment takes the innermost pairs. One odd segment is allowed only
# where the grid has a centre cell, which it takes.
proc place::cc_grid {counts rows cols} {
    if {![string is integer -strict $rows] || ![string is integer -strict $cols] \
            || $rows < 1 || $cols < 1} {
        error "place: rows and columns must be positive integers"
    }
    if {[llength $counts] % 2 != 0 || [llength $counts] == 0} {
        error "place: counts must be segment and count pairs"
    }
    set total 0
    set odd {}
    foreach {name count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "place: count of $name is not a positive integer"
        }
        if {$name eq "dummy" || ![regexp $::place::name $name]} {
            error "place: bad segment name '$name'"
        }
        incr total $count
        if {$count % 2} { lappend odd $name }
    }
    if {$total != $rows * $cols} {
        error "place: $total units do not fill $rows x $cols"
    }
    set centre_cell [expr {$rows % 2 == 1 && $cols % 2 == 1}]
    if {[llength $odd] > $centre_cell} {
        error "place: odd counts ([join $odd {, }]) cannot share one centre"
    }

    # pairs sorted by distance from the centre, ties broken by position
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$cols - 1 - $c}]
            if {$r * $cols + $c >= $mr * $cols + $mc} continue
            set dx [centre_offset $c $cols]
            set dy [centre_offset $r $rows]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $r $c $mr $mc]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]

    set grid [lrepeat $rows [lrepeat $cols {}]]
    if {[llength $odd] == 1} {
        set mid_r [expr {$rows / 2}]
        set mid_c [expr {$cols / 2}]
        lset grid $mid_r $mid_c [lindex $odd 0]
    }

    # reference first, then the others spread over the remaining pairs by
    # largest remaining share, so each segment sees inner and outer cells;
    # a segment already beside the pair loses half a pair of its share
    set names {}
    set need {}
    foreach {name count} $counts {
        lappend names $name
        lappend need [expr {$count / 2}]
    }
    set first [lindex $names 0]
    set index 0
    for {set k 0} {$k < [lindex $need 0]} {incr k} {
        lassign [lindex $pairs $index] - r c mr mc
        lset grid $r $c $first
        lset grid $mr $mc $first
        incr index
    }
    set rest_names [lrange $names 1 end]
    set rest_need [lrange $need 1 end]
    set given [lrepeat [llength $rest_names] 0]
    set rest_total 0
    foreach n $rest_need { incr rest_total $n }
    for {set step 1} {$step <= $rest_total} {incr step} {
        lassign [lindex $pairs $index] - r c mr mc
        set best -1
        set best_gap 0
        for {set i 0} {$i < [llength $rest_names]} {incr i} {
            set n [lindex $rest_need $i]
            set g [lindex $given $i]
            if {$g >= $n} continue
            set name [lindex $rest_names $i]
            set near [expr {[neighbours $grid $r $c $name] + [neighbours $grid $mr $mc $name]}]
            set gap [expr {double($n) * $step / $rest_total - $g - 0.5 * $near}]
            if {$best < 0 || $gap > $best_gap} {
                set best $i
                set best_gap $gap
            }
        }
        set name [lindex $rest_names $best]
        lset grid $r $c $name
        lset grid $mr $mc $name
        lset given $best [expr {[lindex $given $best] + 1}]
        incr index
    }
    return $grid
}

# cells of one segment next to (r, c), sides only
proc place::neighbours {grid r c name} {
    set count 0
    foreach {dr dc} {-1 0 1 0 0 -1 0 1} {
        set rr [expr {$r + $dr}]
        set cc [expr {$c + $dc}]
        if {$rr < 0 || $cc < 0 || $rr >= [llength $grid] || $cc >= [llength [lindex $grid 0]]} continue
        if {[lindex $grid $rr $cc] eq $name} { incr count }
    }
    return $count
}

# interdigitated pair: ABBA repeated, so both centroids meet
proc place::id_row {fingers {a A} {b B}} {
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "place: an interdigitated pair needs an even number of fingers a side"
    }
    set row {}
    for {set k 0} {$k < $fingers / 2} {incr k} {
        lappend row $a $b $b $a
    }
    return [list $row]
}

# one row mirrored about its centre: A units left of the axis, B right
proc place::mirror_row {units dummies {a A} {b B}} {
    foreach {value what} [list $units units $dummies dummies] {
        if {![string is integer -strict $value] || $value < 0} {
            error "place: $what must be a whole number"
        }
    }
    if {$units < 1} { error "place: a mirrored pair needs at least one unit a side" }
    set side [lrepeat $dummies dummy]
    list [concat $side [lrepeat $units $a] [lrepeat $units $b] $side]
}

proc place::add_dummies {grid {ring 1}} {
    set cols [llength [lindex $grid 0]]
    set edge [lrepeat [expr {$cols + 2 * $ring}] dummy]
    set side [lrepeat $ring dummy]
    set out {}
    for {set k 0} {$k < $ring} {incr k} { lappend out $edge }
    foreach row $grid { lappend out [concat $side $row $side] }
    for {set k 0} {$k < $ring} {incr k} { lappend out $edge }
    return $out
}

proc place::segments {grid} {
    set names {}
    foreach row $grid {
        foreach name $row {
            if {$name ne "dummy" && $name ni $names} { lappend names $name }
        }
    }
    return $names
}

# centroid of one segment in um from the array centre
proc place::centroid {grid name pitch_x pitch_y} {
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set sx 0.0
    set sy 0.0
    set n 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {[lindex $grid $r $c] ne $name} continue
            set sx [expr {$sx + [centre_offset $c $cols] * $pitch_x}]
            set sy [expr {$sy + [centre_offset $r $rows] * $pitch_y}]
            incr n
        }
    }
    if {$n == 0} { error "place: segment $name is not in the grid" }
    list [expr {$sx / $n}] [expr {$sy / $n}]
}

# segments whose centroid lies farther than tol (um) from the centre,
# worst first
proc place::off_centre {grid pitch_x pitch_y tol} {
    set bad {}
    foreach name [segments $grid] {
        lassign [centroid $grid $name $pitch_x $pitch_y] x y
        set offset [expr {hypot($x, $y)}]
        if {$offset > $tol} { lappend bad [list $name $offset] }
    }
    lsort -real -decreasing -index 1 $bad
}

# placement list: one header line, then one line a row from the bottom
#   cell NAME pitch PX PY
#   row R NAME NAME ...
proc place::format_list {cell grid pitch_x pitch_y} {
    set lines [list "cell $cell pitch $pitch_x $pitch_y"]
    set r 0
    foreach row $grid {
        lappend lines "row $r [join $row { }]"
        incr r
    }
    return "[join $lines \n]\n"
}

proc place::write_list {file cell grid pitch_x pitch_y} {
    set fd [open $file w]
    puts -nonewline $fd [format_list $cell $grid $pitch_x $pitch_y]
    close $fd
}

# strict reader: any line out of form is an error
proc place::parse_list {text} {
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2} { error "place: placement list has no rows" }
    set head [lindex $lines 0]
    set number {^[0-9]+(\.[0-9]+)?$}
    if {[llength $head] != 5 || [lindex $head 0] ne "cell" || [lindex $head 2] ne "pitch"
            || ![regexp $::place::name [lindex $head 1]]
            || ![regexp $number [lindex $head 3]] || ![regexp $number [lindex $head 4]]
            || [lindex $head 3] <= 0 || [lindex $head 4] <= 0} {
        error "place: bad header '$head'"
    }
    set grid {}
    set cols -1
    set expect 0
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] ne "row" || [lindex $line 1] ne $expect} {
            error "place: bad row line '$line'"
        }
        set row [lrange $line 2 end]
        if {[llength $row] == 0} { error "place: empty row $expect" }
        if {$cols >= 0 && [llength $row] != $cols} {
            error "place: row $expect has [llength $row] cells, not $cols"
        }
        foreach name $row {
            if {![regexp $::place::name $name]} {
                error "place: bad cell name '$name' in row $expect"
            }
        }
        set cols [llength $row]
        lappend grid $row
        incr expect
    }
    dict create cell [lindex $head 1] pitch_x [lindex $head 3] pitch_y [lindex $head 4] grid $grid
}

proc place::read_list {file} {
    if {![file readable $file]} { error "place: cannot read $file" }
    set fd [open $file r]
    set text [read $fd]
    close $fd
    parse_list $text
}
