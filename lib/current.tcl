namespace eval current {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable pi [expr {acos(-1)}]

    # filaments a rectangle, and the narrowest cell in skin depths at the
    # highest frequency of a solve
    variable columns 16
    variable rows 8
    variable finest 0.15

    # filaments this many times their size apart use the second-order
    # expansion of the mean of ln r
    variable near 4.0
}

# skin depth (m) of a resistivity (ohm m)
proc current::depth {rho frequency} {
    variable mu0
    variable pi
    expr {sqrt($rho / ($pi * $frequency * $mu0))}
}

# cell edges from low to high: count cells, the ones at either end `first`
# wide and growing geometrically towards the middle
proc current::edges {low high count first} {
    set span [expr {double($high - $low)}]
    if {$count < 1 || $span <= 0 || $first <= 0} { error "current: no cells from $low to $high" }
    if {$count == 1} { return [list $low $high] }
    if {$count % 2} { error "current: an odd count of $count cells" }
    set half [expr {$count / 2}]
    if {$first * $count >= $span} {
        set cells [lrepeat $count [expr {double($span) / $count}]]
    } else {
        # ratio q with first (q^half - 1)/(q - 1) = span/2
        set low_q 1.0
        set high_q 2.0
        while {$first * (pow($high_q, $half) - 1) / ($high_q - 1) < $span / 2.0} {
            set high_q [expr {$high_q * 2}]
        }
        for {set i 0} {$i < 100} {incr i} {
            set q [expr {($low_q + $high_q) / 2}]
            if {$q == 1.0 || $first * (pow($q, $half) - 1) / ($q - 1) < $span / 2.0} {
                set low_q $q
            } else {
                set high_q $q
            }
        }
        set q [expr {($low_q + $high_q) / 2}]
        set growing {}
        set size [expr {$span / 2.0 * ($q - 1) / (pow($q, $half) - 1)}]
        for {set i 0} {$i < $half} {incr i} {
            lappend growing $size
            set size [expr {$size * $q}]
        }
        set cells [concat $growing [lreverse $growing]]
    }
    set result [list $low]
    set at $low
    foreach cell [lrange $cells 0 end-1] {
        set at [expr {$at + $cell}]
        lappend result $at
    }
    lappend result $high
}

# integral of ln r over two rectangles {x0 x1 y0 y1} (um), divided by both
# areas: exact where they are near, the second-order expansion about the
# centres elsewhere, where the exact sum would cancel away its digits
proc current::mean_log {a b} {
    variable near
    lassign $a x0 x1 y0 y1
    lassign $b u0 u1 v0 v1
    set ax [expr {$x1 - $x0}]
    set ay [expr {$y1 - $y0}]
    set bx [expr {$u1 - $u0}]
    set by [expr {$v1 - $v0}]
    set dx [expr {($u0 + $u1 - $x0 - $x1) / 2.0}]
    set dy [expr {($v0 + $v1 - $y0 - $y1) / 2.0}]
    set d2 [expr {$dx * $dx + $dy * $dy}]
    set size [expr {max($ax, $ay, $bx, $by)}]
    if {$d2 > $near * $near * $size * $size} {
        set sx [expr {($ax * $ax + $bx * $bx) / 12.0}]
        set sy [expr {($ay * $ay + $by * $by) / 12.0}]
        return [expr {0.5 * log($d2) + ($sx - $sy) * ($dy * $dy - $dx * $dx) / (2 * $d2 * $d2)}]
    }
    set sum 0.0
    foreach {xa sa} [list $x1 1 $x0 -1] {
        foreach {ub sb} [list $u1 1 $u0 -1] {
            foreach {ya ta} [list $y1 1 $y0 -1] {
                foreach {vb tb} [list $v1 1 $v0 -1] {
                    set sum [expr {$sum + $sa * $sb * $ta * $tb * [corner [expr {$xa - $ub}] [expr {$ya - $vb}]]}]
                }
            }
        }
    }
    expr {$sum / ($ax * $ay * $bx * $by)}
}

# F with d4F/du2dv2 = ln sqrt(u2 + v2), even in u and v
proc current::corner {u v} {
    set u [expr {abs($u)}]
    set v [expr {abs($v)}]
    if {$u == 0 && $v == 0} { return 0.0 }
    set u2 [expr {$u * $u}]
    set v2 [expr {$v * $v}]
    set result [expr {($u2 * $v2 / 8.0 - ($u2 * $u2 + $v2 * $v2) / 48.0) * log($u2 + $v2) - 25.0 * $u2 * $v2 / 48.0}]
    if {$u > 0 && $v > 0} {
        set result [expr {$result + $u2 * $u * $v / 6.0 * atan($v / $u) + $u * $v2 * $v / 6.0 * atan($u / $v)}]
    }
    return $result
}

# resistance per length (ohm/m) of parallel conductors at each frequency,
# from the current distribution over their cross-sections
#
# A conductor is a dict of rects {{x0 x1 y0 y1} ...} (um), which are joined
# at both ends, rho (ohm m) and current, the current it carries against
# the others. Each rectangle is cut into filaments of uniform current, and
# the filaments of a conductor share one voltage per length. The loss of
# each conductor over the square of its current is its resistance. Mirror
# symmetries of the whole cross-section and its currents are used to cut
# the filaments that are solved for.
proc current::resistance {conductors frequencies {columns ""} {rows ""}} {
    variable mu0
    variable pi
    variable finest
    if {$columns eq ""} { set columns $current::columns }
    if {$rows eq ""} { set rows $current::rows }
    if {![llength $conductors]} { error "current: no conductors" }
    set highest 0.0
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency < 0} { error "current: frequency '$frequency'" }
        set highest [expr {max($highest, $frequency)}]
    }

    # filaments
    set rects {}
    set owner {}
    set resistances {}
    set index 0
    foreach conductor $conductors {
        foreach key {rects rho current} {
            if {![dict exists $conductor $key]} { error "current: a conductor has no $key" }
        }
        set rho [dict get $conductor rho]
        set current [dict get $conductor current]
        if {![string is double -strict $rho] || $rho <= 0} { error "current: resistivity '$rho'" }
        if {![string is double -strict $current] || $current == 0} { error "current: a conductor carries '$current'" }
        if {![llength [dict get $conductor rects]]} { error "current: a conductor without rectangles" }
        set first [expr {$highest > 0 ? $finest * [depth $rho $highest] * 1e6 : Inf}]
        foreach rect [dict get $conductor rects] {
            lassign $rect x0 x1 y0 y1
            foreach x [edges_pairs [edges $x0 $x1 $columns [expr {min($first, double($x1 - $x0) / $columns)}]]] {
                foreach y [edges_pairs [edges $y0 $y1 $rows [expr {min($first, double($y1 - $y0) / $rows)}]]] {
                    lappend rects [list {*}$x {*}$y]
                    lappend owner $index
                    lappend resistances [expr {$rho / (([lindex $x 1] - [lindex $x 0]) * ([lindex $y 1] - [lindex $y 0]) * 1e-12)}]
                }
            }
        }
        incr index
    }
    set count [llength $rects]

    # orbits under the mirrors that map the cross-section and its currents
    # onto themselves
    set xs {}
    set ys {}
    foreach rect $rects {
        lappend xs {*}[lrange $rect 0 1]
        lappend ys {*}[lrange $rect 2 3]
    }
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set where [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set where [key [lindex $rects $i]] $i
    }
    set maps {}
    foreach axis {x y} {
        set map {}
        set images [dict create]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $rects $i] x0 x1 y0 y1
            if {$axis eq "x"} {
                set image [list [expr {2 * $cx - $x1}] [expr {2 * $cx - $x0}] $y0 $y1]
            } else {
                set image [list $x0 $x1 [expr {2 * $cy - $y1}] [expr {2 * $cy - $y0}]]
            }
            set k [key $image]
            if {![dict exists $where $k]} { break }
            set j [dict get $where $k]
            set a [lindex $conductors [lindex $owner $i]]
            set b [lindex $conductors [lindex $owner $j]]
            if {[dict get $a rho] != [dict get $b rho] || [dict get $a current] != [dict get $b current]} { break }

            # a mirror must take each conductor onto one conductor whole
            set k [lindex $owner $i]
            if {[dict exists $images $k] && [dict get $images $k] != [lindex $owner $j]} { break }
            dict set images $k [lindex $owner $j]
            lappend map $j
        }
        if {[llength $map] == $count} { lappend maps $map }
    }
    set orbit_of [lrepeat $count -1]
    set orbits {}
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $orbit_of $i] >= 0} { continue }
        set members [list $i]
        foreach map $maps {
            foreach member $members {
                set image [lindex $map $member]
                if {$image ni $members} { lappend members $image }
            }
        }
        foreach member $members { lset orbit_of $member [llength $orbits] }
        lappend orbits $members
    }

    # classes of conductors that the mirrors exchange share one voltage
    set class_of [lrepeat [llength $conductors] -1]
    set classes 0
    for {set k 0} {$k < [llength $conductors]} {incr k} {
        if {[lindex $class_of $k] >= 0} { continue }
        set first [lsearch -exact $owner $k]
        foreach member [lindex $orbits [lindex $orbit_of $first]] {
            lset class_of [lindex $owner $member] $classes
        }
        incr classes
    }
    set class_current [lrepeat $classes 0.0]
    for {set k 0} {$k < [llength $conductors]} {incr k} {
        set c [lindex $class_of $k]
        lset class_current $c [expr {[lindex $class_current $c] + [dict get [lindex $conductors $k] current]}]
    }

    # inductance per length between each orbit's first filament and every
    # orbit; the constant of ln r drops out, because every conductor's
    # current is given
    set size [llength $orbits]
    set inductance {}
    foreach members $orbits {
        set a [lindex $rects [lindex $members 0]]
        set row {}
        foreach others $orbits {
            set sum 0.0
            foreach j $others { set sum [expr {$sum + [mean_log $a [lindex $rects $j]]}] }
            lappend row [expr {-$mu0 / (2 * $pi) * $sum}]
        }
        lappend inductance $row
    }

    set results {}
    foreach frequency $frequencies {
        set omega [expr {2 * $pi * $frequency}]

        # Z X = E, one column a class
        set real {}
        set imag {}
        for {set a 0} {$a < $size} {incr a} {
            set first [lindex $orbits $a 0]
            set re [lrepeat $size 0.0]
            lset re $a [lindex $resistances $first]
            set im {}
            foreach value [lindex $inductance $a] { lappend im [expr {$omega * $value}] }
            set c [lindex $class_of [lindex $owner $first]]
            for {set d 0} {$d < $classes} {incr d} {
                lappend re [expr {$d == $c ? 1.0 : 0.0}]
                lappend im 0.0
            }
            lappend real $re
            lappend imag $im
        }
        lassign [eliminate $real $imag $size] xr xi

        # voltages: G V = I, G summed over each class's filaments
        set gr {}
        set gi {}
        for {set c 0} {$c < $classes} {incr c} {
            lappend gr [lrepeat $classes 0.0]
            lappend gi [lrepeat $classes 0.0]
        }
        for {set b 0} {$b < $size} {incr b} {
            foreach member [lindex $orbits $b] {
                set c [lindex $class_of [lindex $owner $member]]
                for {set d 0} {$d < $classes} {incr d} {
                    lset gr $c $d [expr {[lindex $gr $c $d] + [lindex $xr $b $d]}]
                    lset gi $c $d [expr {[lindex $gi $c $d] + [lindex $xi $b $d]}]
                }
            }
        }
        for {set c 0} {$c < $classes} {incr c} {
            lset gr $c [concat [lindex $gr $c] [lindex $class_current $c]]
            lset gi $c [concat [lindex $gi $c] 0.0]
        }
        lassign [eliminate $gr $gi $classes] vr vi

        # loss of each conductor
        set loss [lrepeat [llength $conductors] 0.0]
        for {set b 0} {$b < $size} {incr b} {
            set re 0.0
            set im 0.0
            for {set d 0} {$d < $classes} {incr d} {
                set ar [lindex $xr $b $d]
                set ai [lindex $xi $b $d]
                set br [lindex $vr $d 0]
                set bi [lindex $vi $d 0]
                set re [expr {$re + $ar * $br - $ai * $bi}]
                set im [expr {$im + $ar * $bi + $ai * $br}]
            }
            foreach member [lindex $orbits $b] {
                set k [lindex $owner $member]
                lset loss $k [expr {[lindex $loss $k] + [lindex $resistances $member] * ($re * $re + $im * $im)}]
            }
        }
        set row {}
        foreach conductor $conductors value $loss {
            set current [dict get $conductor current]
            lappend row [expr {$value / ($current * $current)}]
        }
        lappend results $row
    }
    return $results
}

proc current::edges_pairs {edges} {
    set pairs {}
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend pairs [list $low $high]
    }
    return $pairs
}

proc current::key {rect} {
    set key {}
    foreach value $rect { lappend key [expr {round($value * 1e6)}] }
    return $key
}

# Gaussian elimination with partial pivoting on rows of a complex matrix
# (real and imaginary parts apart) whose first n columns are the matrix and
# the rest right-hand sides; returns the solutions' parts, a row each
proc current::eliminate {real imag n} {
    for {set p 0} {$p < $n} {incr p} {
        set best $p
        set largest -1.0
        for {set i $p} {$i < $n} {incr i} {
            set size [expr {hypot([lindex $real $i $p], [lindex $imag $i $p])}]
            if {$size > $largest} {
                set largest $size
                set best $i
            }
        }
        if {$largest <= 0} { error "current: singular system" }
        if {$best != $p} {
            set swap [lindex $real $p]
            lset real $p [lindex $real $best]
            lset real $best $swap
            set swap [lindex $imag $p]
            lset imag $p [lindex $imag $best]
            lset imag $best $swap
        }
        set pr [lrange [lindex $real $p] $p end]
        set pi [lrange [lindex $imag $p] $p end]
        set dr [lindex $pr 0]
        set di [lindex $pi 0]
        set norm [expr {$dr * $dr + $di * $di}]
        for {set i [expr {$p + 1}]} {$i < $n} {incr i} {
            set rr [lindex $real $i]
            set ri [lindex $imag $i]
            set ar [lindex $rr $p]
            set ai [lindex $ri $p]
            if {$ar == 0 && $ai == 0} { continue }

            # factor = a / d
            set fr [expr {($ar * $dr + $ai * $di) / $norm}]
            set fi [expr {($ai * $dr - $ar * $di) / $norm}]
            set new_r [lrange $rr 0 [expr {$p - 1}]]
            set new_i [lrange $ri 0 [expr {$p - 1}]]
            foreach xr [lrange $rr $p end] xi [lrange $ri $p end] yr $pr yi $pi {
                lappend new_r [expr {$xr - $fr * $yr + $fi * $yi}]
                lappend new_i [expr {$xi - $fr * $yi - $fi * $yr}]
            }
            lset real $i $new_r
            lset imag $i $new_i
        }
    }

    # back substitution, every right-hand side at once
    set width [expr {[llength [lindex $real 0]] - $n}]
    set solution_r [lrepeat $n {}]
    set solution_i [lrepeat $n {}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set rr [lindex $real $i]
        set ri [lindex $imag $i]
        set dr [lindex $rr $i]
        set di [lindex $ri $i]
        set norm [expr {$dr * $dr + $di * $di}]
        set out_r {}
        set out_i {}
        for {set c 0} {$c < $width} {incr c} {
            set sr [lindex $rr [expr {$n + $c}]]
            set si [lindex $ri [expr {$n + $c}]]
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set ar [lindex $rr $j]
                set ai [lindex $ri $j]
                set br [lindex $solution_r $j $c]
                set bi [lindex $solution_i $j $c]
                set sr [expr {$sr - $ar * $br + $ai * $bi}]
                set si [expr {$si - $ar * $bi - $ai * $br}]
            }
            lappend out_r [expr {($sr * $dr + $si * $di) / $norm}]
            lappend out_i [expr {($si * $dr - $sr * $di) / $norm}]
        }
        lset solution_r $i $out_r
        lset solution_i $i $out_i
    }
    list $solution_r $solution_i
}
