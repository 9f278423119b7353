namespace eval greenhouse {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable eps0 8.8541878128e-12
    variable pi [expr {acos(-1)}]

    # relative permittivity of silicon
    variable er_si 11.9
    namespace eval tcl::mathfunc {}
}

# Tcl has neither, so the namespace gets its own
proc greenhouse::tcl::mathfunc::asinh {x} {
    set magnitude [expr {log(abs($x) + sqrt($x * $x + 1.0))}]
    expr {$x < 0 ? -$magnitude : $magnitude}
}
proc greenhouse::tcl::mathfunc::atanh {x} {
    expr {0.5 * log((1.0 + $x) / (1.0 - $x))}
}

# segments with their layer's height and thickness (um)
proc greenhouse::prepare {segments stack} {
    set prepared {}
    foreach segment $segments {
        foreach key {from to width layer} {
            if {![dict exists $segment $key]} { error "greenhouse: a segment has no $key" }
        }
        lassign [dict get $segment from] x1 y1
        lassign [dict get $segment to] x2 y2
        set width [dict get $segment width]
        foreach value [list $x1 $y1 $x2 $y2 $width] {
            if {![string is double -strict $value]} { error "greenhouse: a segment holds '$value', not a number" }
        }
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        if {$length <= 0} { error "greenhouse: a segment of zero length at $x1 $y1" }
        if {$width <= 0} { error "greenhouse: a segment of width $width" }
        set layer [dict get $segment layer]
        lappend prepared [dict create x $x1 y $y1 ux [expr {($x2 - $x1) / $length}] \
            uy [expr {($y2 - $y1) / $length}] length $length width $width layer $layer \
            z [stack::middle $stack $layer] \
            thickness [dict get [stack::conductor $stack $layer] thickness]]
    }
    if {![llength $prepared]} { error "greenhouse: no segments" }
    return $prepared
}

# Greenhouse's bar: self inductance of a straight rectangular conductor (H)
proc greenhouse::self {segment} {
    variable mu0
    variable pi
    set l [dict get $segment length]
    set sum [expr {[dict get $segment width] + [dict get $segment thickness]}]
    expr {$mu0 / (2 * $pi) * $l * 1e-6 * (log(2 * $l / $sum) + 0.50049 + $sum / (3 * $l))}
}

# geometric mean distance of two equal rectangles side by side
proc greenhouse::gmd {distance width} {
    if {$distance < $width} { error "greenhouse: conductors $distance um apart overlap at width $width um" }
    set r [expr {$distance / $width}]
    set sum 0.0
    foreach {k n} {12 2 60 4 168 6 360 8 660 10} {
        set sum [expr {$sum + 1.0 / ($k * pow($r, $n))}]
    }
    expr {$distance * exp(-$sum)}
}

# mutual inductance of two segments' centre lines (H), signed by the
# currents: parallel pairs by Grover's formula for offset filaments (with
# Greenhouse's distance for equal bars side by side), inclined pairs in one
# plane by Grover's formula for filaments meeting at a point, taken four
# times about the crossing of their lines
proc greenhouse::mutual {a b} {
    variable mu0
    variable pi
    set ux [dict get $a ux]
    set uy [dict get $a uy]
    set vx [dict get $b ux]
    set vy [dict get $b uy]
    set la [dict get $a length]
    set lb [dict get $b length]
    set rx [expr {[dict get $b x] - [dict get $a x]}]
    set ry [expr {[dict get $b y] - [dict get $a y]}]
    set dz [expr {[dict get $b z] - [dict get $a z]}]
    set cross [expr {$ux * $vy - $uy * $vx}]
    set scale [expr {$mu0 / (4 * $pi) * 1e-6}]

    if {abs($cross) < 1e-9} {
        set s1 [expr {$rx * $ux + $ry * $uy}]
        set s2 [expr {$s1 + $lb * ($vx * $ux + $vy * $uy)}]
        set distance [expr {hypot($rx * $uy - $ry * $ux, $dz)}]
        if {$distance < 1e-9} {
            if {max($s1, $s2) > 1e-9 && min($s1, $s2) < $la - 1e-9} {
                error "greenhouse: two segments overlap on one line"
            }
            return [expr {$scale * ([collinear $s2] - [collinear [expr {$s2 - $la}]]
                - [collinear $s1] + [collinear [expr {$s1 - $la}]])}]
        }
        if {$dz == 0 && [dict get $a width] == [dict get $b width]} {
            set distance [gmd $distance [dict get $a width]]
        }
        return [expr {$scale * ([offset $s2 $distance] - [offset [expr {$s2 - $la}] $distance]
            - [offset $s1 $distance] + [offset [expr {$s1 - $la}] $distance])}]
    }

    if {$dz != 0} { return [skew $a $b] }

    # a's line at alpha and b's at beta from their first ends meet
    set alpha [expr {($rx * $vy - $ry * $vx) / $cross}]
    set beta [expr {($rx * $uy - $ry * $ux) / $cross}]
    set cosine [expr {$ux * $vx + $uy * $vy}]
    set p1 [expr {-$alpha}]
    set p2 [expr {$la - $alpha}]
    set q1 [expr {-$beta}]
    set q2 [expr {$lb - $beta}]
    expr {$scale * ([meeting $p2 $q2 $cosine] - [meeting $p2 $q1 $cosine]
        - [meeting $p1 $q2 $cosine] + [meeting $p1 $q1 $cosine])}
}

# double integral of 1/r over parallel filaments, up to the terms that cancel
proc greenhouse::offset {x distance} {
    expr {$x * asinh($x / $distance) - hypot($x, $distance)}
}

# the same on one line, where the terms in ln(2/distance) cancel
proc greenhouse::collinear {x} {
    set x [expr {abs($x)}]
    expr {$x < 1e-12 ? 0.0 : $x * log($x) - $x}
}

# double integral of cos/r over two filaments from the crossing of their
# lines to signed positions p and q
proc greenhouse::meeting {p q cosine} {
    if {abs($p) < 1e-12 || abs($q) < 1e-12} { return 0.0 }
    set c [expr {($p > 0) == ($q > 0) ? $cosine : -$cosine}]
    set l [expr {abs($p)}]
    set m [expr {abs($q)}]
    set r [expr {sqrt(max(0.0, $l * $l + $m * $m - 2 * $l * $m * $c))}]
    expr {2 * $c * ($l * atanh($m / ($l + $r)) + $m * atanh($l / ($m + $r)))}
}

# inclined segments in different layers: the integral along b in closed
# form, along a by Gauss-Legendre; the layers' spacing keeps it smooth
proc greenhouse::skew {a b} {
    variable mu0
    variable pi
    set ux [dict get $a ux]
    set uy [dict get $a uy]
    set vx [dict get $b ux]
    set vy [dict get $b uy]
    set la [dict get $a length]
    set lb [dict get $b length]
    set dz [expr {[dict get $b z] - [dict get $a z]}]
    set sum 0.0
    foreach {node weight} [gauss 32] {
        set s [expr {$la * ($node + 1) / 2.0}]
        set rx [expr {[dict get $a x] + $s * $ux - [dict get $b x]}]
        set ry [expr {[dict get $a y] + $s * $uy - [dict get $b y]}]
        set t0 [expr {$rx * $vx + $ry * $vy}]
        set rho [expr {sqrt(max(0.0, $rx * $rx + $ry * $ry - $t0 * $t0) + $dz * $dz)}]
        set sum [expr {$sum + $weight * (asinh(($lb - $t0) / $rho) + asinh($t0 / $rho))}]
    }
    expr {$mu0 / (4 * $pi) * 1e-6 * ($ux * $vx + $uy * $vy) * $sum * $la / 2.0}
}

# Gauss-Legendre nodes and weights on [-1, 1]
proc greenhouse::gauss {n} {
    variable nodes
    if {[info exists nodes($n)]} { return $nodes($n) }
    set pi [expr {acos(-1)}]
    set result {}
    for {set i 1} {$i <= $n} {incr i} {
        set x [expr {cos($pi * ($i - 0.25) / ($n + 0.5))}]
        for {set step 0} {$step < 100} {incr step} {
            set p0 1.0
            set p1 $x
            for {set k 2} {$k <= $n} {incr k} {
                set p2 [expr {((2 * $k - 1) * $x * $p1 - ($k - 1) * $p0) / $k}]
                set p0 $p1
                set p1 $p2
            }
            set slope [expr {$n * ($x * $p1 - $p0) / ($x * $x - 1)}]
            set dx [expr {$p1 / $slope}]
            set x [expr {$x - $dx}]
            if {abs($dx) < 1e-15} { break }
        }
        lappend result $x [expr {2 / ((1 - $x * $x) * $slope * $slope)}]
    }
    set nodes($n) $result
}

# Greenhouse's sum: every self inductance and every pair's mutual twice
proc greenhouse::inductance {segments} {
    set total 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $segments $i]
        set total [expr {$total + [self $a]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 2 * [mutual $a [lindex $segments $j]]}]
        }
    }
    return $total
}

# the DC resistance of the lines at the ITF's sheet resistance
proc greenhouse::resistance {segments stack} {
    set total 0.0
    foreach segment $segments {
        set rpsq [dict get [stack::conductor $stack [dict get $segment layer]] rpsq]
        set total [expr {$total + $rpsq * [dict get $segment length] / [dict get $segment width]}]
    }
    return $total
}

# resistivity of a layer (ohm m) from the ITF's sheet resistance and thickness
proc greenhouse::resistivity {stack layer} {
    set conductor [stack::conductor $stack $layer]
    expr {[dict get $conductor rpsq] * [dict get $conductor thickness] * 1e-6}
}

# sheet resistance of a lone line of a layer at a frequency, from its
# current distribution
proc greenhouse::sheet {stack layer width frequency} {
    set rho [resistivity $stack $layer]
    set thickness [dict get [stack::conductor $stack $layer] thickness]
    set section [list [dict create rho $rho current 1.0 rects [list [list 0.0 $width 0.0 $thickness]]]]
    expr {[lindex [current::resistance $section $frequency] 0 0] * $width * 1e-6}
}

# pieces of a segment and the lines beside each
#
# Other segments of the same layer that run parallel to it and the same
# way are the turns beside it in its side of the winding. The segment is
# cut where one of them starts or ends beside it, and each piece lists the
# offsets of the lines across it (um, to the left, its own at 0) with
# their widths. Lines that run the other way lie on the far side of the
# winding or in the feeds, and are left out.
proc greenhouse::pieces {segments index} {
    set a [lindex $segments $index]
    set ux [dict get $a ux]
    set uy [dict get $a uy]
    set length [dict get $a length]
    set beside {}
    set cuts [list 0.0 $length]
    set i 0
    foreach b $segments {
        if {$i == $index || [dict get $b layer] ne [dict get $a layer]
            || abs($ux * [dict get $b uy] - $uy * [dict get $b ux]) > 1e-9
            || $ux * [dict get $b ux] + $uy * [dict get $b uy] < 0} {
            incr i
            continue
        }
        incr i
        set rx [expr {[dict get $b x] - [dict get $a x]}]
        set ry [expr {[dict get $b y] - [dict get $a y]}]
        set offset [expr {$ux * $ry - $uy * $rx}]
        if {abs($offset) < 1e-6} { continue }
        set start [expr {$rx * $ux + $ry * $uy}]
        set end [expr {$start + [dict get $b length]}]
        set low [expr {max(0.0, $start)}]
        set high [expr {min($length, $end)}]
        if {$high - $low < 1e-6} { continue }
        lappend beside [list $low $high $offset [dict get $b width]]
        lappend cuts $low $high
    }
    set cuts [lsort -real -unique $cuts]
    set pieces {}
    foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
        if {$high - $low < 1e-6} { continue }
        set middle [expr {($low + $high) / 2}]
        set lines [list [list 0.0 [dict get $a width]]]
        foreach line $beside {
            lassign $line from to offset width
            if {$middle > $from && $middle < $to} { lappend lines [list $offset $width] }
        }
        lappend pieces [list [expr {$high - $low}] [lsort -real -index 0 $lines]]
    }
    return $pieces
}

# resistance per length (ohm/m) of the line at offset 0 among parallel lines
# {offset width} of one layer, each carrying the same current, at each
# frequency; the cross-sections are kept, since a winding repeats few
proc greenhouse::line_resistance {stack layer lines frequencies} {
    variable sections
    # offsets to 10 nm, which the diagonal sides' grid steps stay within
    set base [lindex $lines 0 0]
    set bottom [stack::bottom $stack $layer]
    set top [stack::top $stack $layer]
    set rho [resistivity $stack $layer]
    set key [list $layer [lmap frequency $frequencies {format %.6g $frequency}] \
        [format %.6g $rho] [format %.4f $bottom] [format %.4f $top]]
    set rounded {}
    foreach line $lines {
        set offset [format %.2f [expr {[lindex $line 0] - $base}]]
        set width [format %.3f [lindex $line 1]]
        lappend rounded [list $offset $width]
        lappend key $offset $width
    }
    set self [lsearch -exact -real -index 0 $lines 0.0]
    if {![info exists sections($key)]} {
        set conductors {}
        foreach line $rounded {
            lassign $line x width
            lappend conductors [dict create rho $rho current 1.0 \
                rects [list [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}] $bottom $top]]]
        }
        set sections($key) [list $conductors [current::resistance $conductors $frequencies]]
    }
    set result {}
    foreach row [lindex $sections($key) 1] { lappend result [lindex $row $self] }
    return $result
}

# the cross-sections solved so far, as {key conductors resistances}
proc greenhouse::solved {} {
    variable sections
    set result {}
    foreach key [lsort [array names sections]] {
        lappend result [list $key {*}$sections($key)]
    }
    return $result
}

# series resistance of the lines at each frequency, from the current
# distribution over each piece's cross-section
proc greenhouse::ac_resistance {segments stack frequencies} {
    set totals [lrepeat [llength $frequencies] 0.0]
    for {set i 0} {$i < [llength $segments]} {incr i} {
        set layer [dict get [lindex $segments $i] layer]
        foreach piece [pieces $segments $i] {
            lassign $piece length lines
            set k 0
            foreach value [line_resistance $stack $layer $lines $frequencies] {
                lset totals $k [expr {[lindex $totals $k] + $value * $length * 1e-6}]
                incr k
            }
        }
    }
    return $totals
}

# the TopVia2 array's resistance at each frequency over its DC value: its
# cuts in parallel, as a cross-section across the vertical current
#
# A cut's resistance is mostly its interfaces, so each cut is given the
# resistivity that RPV makes over its area and the height between TopMetal1
# and TopMetal2. The solve takes the cuts as long bars, which overstates the
# crowding of an array shorter than it is wide.
proc greenhouse::via_factor {stack polygon rule frequencies} {
    variable sections
    lassign $rule border cut space
    lassign [via_grid $polygon $rule] columns rows
    set height [expr {[stack::bottom $stack TopMetal2] - [stack::top $stack TopMetal1]}]
    set rho [expr {[dict get [stack::via $stack TopVia2] rpv] * $cut * $cut * 1e-12 / ($height * 1e-6)}]
    set key [list TopVia2 [lmap frequency $frequencies {format %.6g $frequency}] [format %.6g $rho] \
        $columns $rows $rule]
    if {![info exists sections($key)]} {
        set rects {}
        for {set i 0} {$i < $columns} {incr i} {
            for {set j 0} {$j < $rows} {incr j} {
                set x [expr {$i * ($cut + $space)}]
                set y [expr {$j * ($cut + $space)}]
                lappend rects [list $x [expr {$x + $cut}] $y [expr {$y + $cut}]]
            }
        }
        set conductors [list [dict create rho $rho current 1.0 rects $rects]]
        set sections($key) [list $conductors [current::resistance $conductors $frequencies 4 4]]
    }
    set dc [expr {$rho / ($columns * $rows * $cut * $cut * 1e-12)}]
    set result {}
    foreach row [lindex $sections($key) 1] { lappend result [expr {[lindex $row 0] / $dc}] }
    return $result
}

# resistance of the shield's ring from its strips to the GND pin
#
# The pin sits in the middle of the ring's right side and the ring is cut in
# the middle of its left side, so the charge of each strip runs along one
# arm. Each strip brings charge in proportion to its area, at the point of
# the ring's middle line in the direction of its centre. The result is the
# ring's loss over the square of the whole shield's current.
proc greenhouse::ring_resistance {strips ring_box sheet} {
    variable pi
    lassign $ring_box ring_in ring_out
    set apothem [expr {($ring_in + $ring_out) / 2.0}]
    set width [expr {$ring_out - $ring_in}]
    set side [expr {2 * $apothem * tan($pi / 8)}]
    set arms [dict create upper {} lower {}]
    set total 0.0
    foreach strip $strips {
        set sum_a 0.0
        set sum_x 0.0
        set sum_y 0.0
        foreach piece $strip {
            lassign [centroid $piece] a x y
            set sum_a [expr {$sum_a + $a}]
            set sum_x [expr {$sum_x + $a * $x}]
            set sum_y [expr {$sum_y + $a * $y}]
        }
        if {$sum_a <= 0} { continue }
        set angle [expr {atan2($sum_y / $sum_a, $sum_x / $sum_a)}]

        # arc from the pin along the ring's middle line
        set turned [expr {abs($angle)}]
        set sector [expr {int(floor(($turned + $pi / 8) / ($pi / 4)))}]
        set arc [expr {$sector * $side + $apothem * tan($turned - $sector * $pi / 4)}]
        dict lappend arms [expr {$angle >= 0 ? "upper" : "lower"}] [list $arc $sum_a]
        set total [expr {$total + $sum_a}]
    }
    if {$total <= 0} { error "greenhouse: a shield without strips" }

    # each interval of an arm carries the charge of the strips beyond it
    set loss 0.0
    foreach arm {upper lower} {
        set beyond 0.0
        set at [expr {4 * $side}]
        foreach entry [lsort -real -decreasing -index 0 [dict get $arms $arm]] {
            lassign $entry arc share
            set loss [expr {$loss + $sheet / $width * ($at - $arc) * $beyond * $beyond}]
            set beyond [expr {$beyond + $share}]
            set at $arc
        }
        set loss [expr {$loss + $sheet / $width * $at * $beyond * $beyond}]
    }
    expr {$loss / ($total * $total)}
}

# area and centroid of a polygon in 5 nm units (um2, um)
proc greenhouse::centroid {polygon} {
    set sum 0.0
    set cx 0.0
    set cy 0.0
    set count [llength $polygon]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $polygon $i] x1 y1
        lassign [lindex $polygon [expr {($i + 1) % $count}]] x2 y2
        set cross [expr {double($x1) * $y2 - double($x2) * $y1}]
        set sum [expr {$sum + $cross}]
        set cx [expr {$cx + ($x1 + $x2) * $cross}]
        set cy [expr {$cy + ($y1 + $y2) * $cross}]
    }
    if {$sum == 0} { return {0.0 0.0 0.0} }
    list [expr {abs($sum) / 2.0 * 25e-6}] [expr {$cx / (3 * $sum) * 0.005}] [expr {$cy / (3 * $sum) * 0.005}]
}

# polygons in 5 nm units, areas in um2

proc greenhouse::area {polygon} {
    set sum 0.0
    set count [llength $polygon]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $polygon $i] x1 y1
        lassign [lindex $polygon [expr {($i + 1) % $count}]] x2 y2
        set sum [expr {$sum + double($x1) * $y2 - double($x2) * $y1}]
    }
    expr {$sum / 2.0 * 25e-6}
}

# the part of a polygon inside a convex one (Sutherland-Hodgman)
proc greenhouse::clip {subject window} {
    if {[area $window] < 0} { set window [lreverse $window] }
    set count [llength $window]
    for {set i 0} {$i < $count && [llength $subject]} {incr i} {
        lassign [lindex $window $i] ax ay
        lassign [lindex $window [expr {($i + 1) % $count}]] bx by
        set input $subject
        set subject {}
        set n [llength $input]
        for {set j 0} {$j < $n} {incr j} {
            lassign [lindex $input $j] px py
            lassign [lindex $input [expr {($j + 1) % $n}]] qx qy
            set here [expr {($bx - $ax) * ($py - $ay) - ($by - $ay) * ($px - $ax)}]
            set next [expr {($bx - $ax) * ($qy - $ay) - ($by - $ay) * ($qx - $ax)}]
            if {$here >= 0} { lappend subject [list $px $py] }
            if {($here >= 0) != ($next >= 0)} {
                set f [expr {double($here) / ($here - $next)}]
                lappend subject [list [expr {$px + $f * ($qx - $px)}] [expr {$py + $f * ($qy - $py)}]]
            }
        }
    }
    if {[llength $subject] < 3} { return {} }
    return $subject
}

proc greenhouse::overlap {a b} {
    set part [clip $a $b]
    if {![llength $part]} { return 0.0 }
    expr {abs([area $part])}
}

# length of a segment inside a convex polygon (um)
proc greenhouse::inside {segment polygon} {
    set low 0.0
    set high [dict get $segment length]
    if {[area $polygon] < 0} { set polygon [lreverse $polygon] }
    set count [llength $polygon]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $polygon $i] ax ay
        lassign [lindex $polygon [expr {($i + 1) % $count}]] bx by
        foreach name {ax ay bx by} { set $name [expr {[set $name] * 0.005}] }
        set ex [expr {$bx - $ax}]
        set ey [expr {$by - $ay}]
        set start [expr {$ex * ([dict get $segment y] - $ay) - $ey * ([dict get $segment x] - $ax)}]
        set rate [expr {$ex * [dict get $segment uy] - $ey * [dict get $segment ux]}]
        if {abs($rate) < 1e-12} {
            if {$start < 0} { return 0.0 }
            continue
        }
        set cut [expr {-$start / $rate}]
        if {$rate > 0} { set low [expr {max($low, $cut)}] } else { set high [expr {min($high, $cut)}] }
    }
    expr {max(0.0, $high - $low)}
}

# TopVia2 array rule of the kit's Magic output: border, cut and space (um)
proc greenhouse::via_rule {{file ""}} {
    global env
    if {$file eq ""} {
        if {![info exists env(PDK_ROOT)]} { error "greenhouse: PDK_ROOT is not set" }
        set file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-cifout.tech]
    }
    if {![file readable $file]} { error "greenhouse: cannot read $file" }
    set fd [open $file]
    set text [read $fd]
    close $fd
    set block [regexp -line -inline {^\s*layer\s+VIA6\s+via6\s*\n(?:[^\n]*\n)*?\s*squares-grid\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text]
    if {![llength $block]} { error "greenhouse: $file has no squares-grid for via6" }
    set rule {}
    foreach value [lrange $block 1 3] {
        if {![string is integer -strict $value] || $value < 0} { error "greenhouse: $file: via6 squares-grid holds '$value'" }
        lappend rule [expr {$value / 1000.0}]
    }
    lassign $rule border cut space
    if {$cut <= 0} { error "greenhouse: $file: via6 cuts of size $cut" }
    return $rule
}

# columns and rows of cuts in a via area (5 nm units), in its bounding box
proc greenhouse::via_grid {polygon rule} {
    lassign $rule border cut space
    set xs {}
    set ys {}
    foreach point $polygon {
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    set counts {}
    foreach values [list $xs $ys] {
        set size [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) * 0.005}]
        lappend counts [expr {max(0, int(floor(($size - 2 * $border + $space) / ($cut + $space) + 1e-9)))}]
    }
    return $counts
}

proc greenhouse::via_cuts {polygon rule} {
    lassign [via_grid $polygon $rule] columns rows
    set count [expr {$columns * $rows}]
    if {$count == 0} { error "greenhouse: a via area holds no cut" }
    return $count
}

# the single-pi model of a spiral drawn by spiral_oct
#
# Ls comes from the centre lines, Cs from the underpass crossing the
# winding, and Cox from the winding's area over the shield, or over the
# substrate in the shield's open centre and outside its ring. Each side's
# Cox over the shield ends on the shield, which reaches sub through its
# strips and its ring (Rsh) and couples to the substrate below (Csh). The
# substrate is a disc of the shield's area on a half-space, with the
# spreading resistance rho/4a and the capacitance 4 eps a of a disc of
# radius a, so Rsi Csi is the substrate's own rho eps. The series
# resistance is the DC resistance of lines and vias and a skin branch
# (Rskin parallel to Lskin) that gives the resistance solved from the
# current distribution at the design frequency and at twice it, with Ls at
# the design frequency. The substrate's permittivity defaults to silicon's.
proc greenhouse::model {geometry stack frequency resistivity {rule ""} {permittivity ""}} {
    variable eps0
    variable er_si
    variable pi
    foreach key {segments winding la stub underpass vias strips ring ring_box edge hole outer} {
        if {![dict exists $geometry $key]} { error "greenhouse: the geometry has no $key" }
    }
    if {$frequency <= 0 || $resistivity <= 0} { error "greenhouse: frequency $frequency or resistivity $resistivity is not positive" }
    if {$rule eq ""} { set rule [via_rule] }
    if {$permittivity eq ""} { set permittivity $er_si }
    set segments [prepare [dict get $geometry segments] $stack]
    set ls [inductance $segments]

    # series resistance at DC, at the design frequency and at twice it
    set frequencies [list $frequency [expr {2 * $frequency}]]
    set vias 0.0
    set vias_ac {0.0 0.0}
    set rpv [dict get [stack::via $stack TopVia2] rpv]
    foreach via [dict get $geometry vias] {
        set part [expr {$rpv / [via_cuts $via $rule]}]
        set vias [expr {$vias + $part}]
        set factors [via_factor $stack $via $rule $frequencies]
        set vias_ac [lmap total $vias_ac factor $factors {expr {$total + $part * $factor}}]
    }
    set rdc [expr {[resistance $segments $stack] + $vias}]
    lassign [ac_resistance $segments $stack $frequencies] lines lines2
    set rs [expr {$lines + [lindex $vias_ac 0]}]
    set rs2 [expr {$lines2 + [lindex $vias_ac 1]}]
    lassign [skin $rdc $rs $rs2 $frequency] rskin lskin
    set w [expr {2 * $pi * $frequency}]
    set x [expr {$w * $lskin / $rskin}]
    set l1 [expr {$ls - $lskin / (1 + $x * $x)}]

    # underpass crossings; the last side and the stub meet it at vias
    set winding [dict get $geometry winding]
    set crossing 0.0
    set under_top 0.0
    foreach piece [dict get $geometry underpass] {
        foreach top [list {*}[lrange $winding 0 end-1] [dict get $geometry la]] {
            set crossing [expr {$crossing + [overlap $piece $top]}]
        }
        foreach top [list {*}$winding [dict get $geometry la] [dict get $geometry stub]] {
            set under_top [expr {$under_top + [overlap $piece $top]}]
        }
    }
    set cs [expr {$crossing * 1e-12 * [stack::per_area $stack [stack::top $stack TopMetal1] [stack::bottom $stack TopMetal2]]}]

    # oxide: over the strips between the ring and the open centre, over the
    # substrate elsewhere; TopMetal2 over the underpass faces TopMetal1
    set shielded [expr {[llength [dict get $geometry strips]] > 0}]
    if {$shielded} { set m1_top [stack::top $stack Metal1] }
    set edge [dict get $geometry edge]
    set hole [dict get $geometry hole]
    set cox_shield 0.0
    set cox_open 0.0
    foreach segment $segments {
        set bottom [stack::bottom $stack [dict get $segment layer]]
        set length [dict get $segment length]
        set covered [expr {$shielded ? max(0.0, [inside $segment $edge] - [inside $segment $hole]) : 0.0}]
        set width [expr {[dict get $segment width] * 1e-12}]
        if {$shielded} {
            set cox_shield [expr {$cox_shield + $width * $covered * [stack::per_area $stack $m1_top $bottom]}]
        }
        set cox_open [expr {$cox_open + $width * ($length - $covered) * [stack::per_area $stack 0.0 $bottom]}]
    }
    if {$shielded} {
        set cox_shield [expr {$cox_shield - $under_top * 1e-12 * [stack::per_area $stack $m1_top [stack::bottom $stack TopMetal2]]}]
    }

    # the substrate under the shield, or under the winding
    if {$shielded} {
        set footprint [expr {abs([area $edge]) * 1e-12}]
    } else {
        set outer [dict get $geometry outer]
        set footprint [expr {8 * $outer * $outer * tan(atan(1.0) / 2) * 1e-12}]
    }
    set radius [expr {sqrt($footprint / $pi)}]
    set rsi [expr {$resistivity / (4 * $radius)}]
    set csi [expr {4 * $permittivity * $eps0 * $radius}]

    set model [dict create ls $ls rs $rs rdc $rdc vias $vias l1 $l1 rskin $rskin lskin $lskin \
        frequency $frequency cs $cs cox [expr {$cox_shield + $cox_open}] cox_open $cox_open \
        rsi $rsi csi $csi shielded $shielded]
    if {$shielded} {
        set strip_width $spiral::rule(strip)
        set sheet [sheet $stack Metal1 $strip_width $frequency]
        set conductance 0.0
        set shield 0.0
        foreach strip [dict get $geometry strips] {
            set strip_area 0.0
            foreach piece $strip { set strip_area [expr {$strip_area + abs([area $piece])}] }
            set shield [expr {$shield + $strip_area}]

            # charge enters along the strip, so a third of its resistance
            set conductance [expr {$conductance + 3.0 * $strip_width * $strip_width / ($sheet * $strip_area)}]
        }
        foreach piece [dict get $geometry ring] { set shield [expr {$shield + abs([area $piece])}] }

        lassign [dict get $geometry ring_box] ring_in ring_out
        set ring [ring_resistance [dict get $geometry strips] [dict get $geometry ring_box] \
            [sheet $stack Metal1 [expr {$ring_out - $ring_in}] $frequency]]
        dict set model rsh [expr {1.0 / $conductance + $ring}]
        dict set model rsh_ring $ring
        dict set model csh [expr {$shield * 1e-12 * [stack::per_area $stack 0.0 [stack::bottom $stack Metal1]]}]
    }
    return $model
}

# Rskin parallel to Lskin in series with the DC resistance, so that the
# real part is r1 at f and r2 at 2f
proc greenhouse::skin {rdc r1 r2 frequency} {
    variable pi
    set a [expr {$r1 - $rdc}]
    set b [expr {$r2 - $rdc}]
    if {$a <= 0 || $b <= $a} { error "greenhouse: no skin branch for $rdc, $r1 and $r2 ohm" }
    set ratio [expr {$b / $a}]
    if {$ratio >= 4} { error "greenhouse: the skin effect grows by $ratio from f to 2f, more than a branch can" }
    set x2 [expr {(4 - $ratio) / (4 * ($ratio - 1))}]
    set rskin [expr {$a * (1 + $x2) / $x2}]
    list $rskin [expr {$rskin * sqrt($x2) / (2 * $pi * $frequency)}]
}

# complex numbers as {re im}
proc greenhouse::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc greenhouse::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc greenhouse::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc greenhouse::cinv {a} {
    lassign $a re im
    set norm [expr {$re * $re + $im * $im}]
    list [expr {$re / $norm}] [expr {-$im / $norm}]
}
proc greenhouse::cdiv {a b} { cmul $a [cinv $b] }

# series branch LA to LB: L1, the DC resistance and the skin branch
proc greenhouse::series {model frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set skin [cinv [cadd [list [expr {1.0 / [dict get $model rskin]}] 0.0] \
        [cinv [list 0.0 [expr {$w * [dict get $model lskin]}]]]]]
    cadd [list [dict get $model rdc] [expr {$w * [dict get $model l1]}]] $skin
}

# impedance into LA with LB grounded, from the model's own elements: the
# series branch with Cs across it, and LA's half of the shunt network, whose
# shield and substrate nodes are solved by nodal analysis
proc greenhouse::impedance {model frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set series [cadd [cinv [series $model $frequency]] [list 0.0 [expr {$w * [dict get $model cs]}]]]
    set cox_open [dict get $model cox_open]
    set y_open [list 0.0 [expr {$w * $cox_open / 2}]]
    set y_ground [list [expr {0.5 / [dict get $model rsi]}] [expr {$w * [dict get $model csi] / 2}]]
    if {[dict get $model shielded]} {
        set y_shield [list 0.0 [expr {$w * ([dict get $model cox] - $cox_open) / 2}]]
        set y_strips [list [expr {0.5 / [dict get $model rsh]}] 0.0]
        set y_between [list 0.0 [expr {$w * [dict get $model csh] / 2}]]

        # port at 1 V: shield node s and substrate node u
        set a11 [cadd [cadd $y_shield $y_strips] $y_between]
        set a22 [cadd [cadd $y_open $y_ground] $y_between]
        set a12 [csub {0.0 0.0} $y_between]
        set det [csub [cmul $a11 $a22] [cmul $a12 $a12]]
        set vs [cdiv [csub [cmul $y_shield $a22] [cmul $a12 $y_open]] $det]
        set vu [cdiv [csub [cmul $a11 $y_open] [cmul $a12 $y_shield]] $det]
        set shunt [cadd [cmul $y_shield [csub {1.0 0.0} $vs]] [cmul $y_open [csub {1.0 0.0} $vu]]]
    } else {
        set vu [cdiv $y_open [cadd $y_open $y_ground]]
        set shunt [cmul $y_open [csub {1.0 0.0} $vu]]
    }
    cinv [cadd $series $shunt]
}

# Im(Z)/w and Q = Im(Z)/Re(Z) with LB grounded
proc greenhouse::inductive {model frequency} {
    lassign [impedance $model $frequency] re im
    list [expr {$im / (2 * acos(-1) * $frequency)}] [expr {$im / $re}]
}

# first self-resonance: Im(Z) with LB grounded crosses zero
proc greenhouse::resonance {model} {
    set low 1e8
    if {[lindex [impedance $model $low] 1] <= 0} { error "greenhouse: not inductive at $low Hz" }
    set high $low
    while {[lindex [impedance $model $high] 1] > 0} {
        set low $high
        set high [expr {$high * 1.05}]
        if {$high > 1e13} { error "greenhouse: no self-resonance below 10 THz" }
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [impedance $model $middle] 1] > 0} { set low $middle } else { set high $middle }
    }
    expr {sqrt($low * $high)}
}

# the SPICE library: one inductor2 whose elements follow the instance's
# sizes, from entries {cell parameters sizes model}
#
# An instance whose sizes are no spiral's gets pick 0, and the resistor
# named for it an infinite value, which stops ngspice. Where the extraction
# holds the oxide capacitance, the instance gives oxide=0.
proc greenhouse::library {entries source} {
    if {![llength $entries]} { error "greenhouse: no spirals for the library" }
    set kinds {}
    set seen [dict create]
    foreach entry $entries {
        lassign $entry cell parameters sizes model
        set key [list [dict get $sizes w] [dict get $sizes s] [dict get $sizes d] [dict get $sizes nr_r]]
        if {[dict exists $seen $key]} {
            error "greenhouse: $cell and [dict get $seen $key] give the deck the same sizes $key"
        }
        dict set seen $key $cell
        lappend kinds [dict get $model shielded]
    }
    if {[llength [lsort -unique $kinds]] != 1} { error "greenhouse: spirals with and without a shield in one library" }
    set shielded [lindex $kinds 0]

    set lines [list \
        "* single-pi models of the project's spirals, generated by $source" \
        "* from lib/spiral.tcl, lib/current.tcl, lib/greenhouse.tcl and the kit's sg13g2_typ.itf; do not edit" \
        "*"]
    lappend lines [format "* %-14s %-28s %-38s %9s %7s %7s %9s %9s %8s %9s" cell parameters "w s d nr_r" \
        Ls Rs Rdc Cs Cox Rsi Csi]
    foreach entry $entries {
        lassign $entry cell parameters sizes model
        lappend lines [format "* %-14s %-28s %-38s %9.4g %7.4g %7.4g %9.4g %9.4g %8.4g %9.4g" $cell \
            [join [dict values $parameters]] \
            [join [list [dict get $sizes w]u [dict get $sizes s]u [dict get $sizes d]u [dict get $sizes nr_r]]] \
            [dict get $model ls] [dict get $model rs] [dict get $model rdc] [dict get $model cs] \
            [dict get $model cox] [dict get $model rsi] [dict get $model csi]]
    }
    lappend lines "* Ls and Rs at [format %g [expr {[dict get [lindex $entries 0 3] frequency] / 1e9}]] GHz" \
        "" ".subckt inductor2 LA LB sub w=0 s=0 d=0 nr_r=0 oxide=1"

    # pick: 1-based index of the spiral whose sizes match to half a nanometre
    set pick 0
    set index [llength $entries]
    foreach entry [lreverse $entries] {
        set sizes [lindex $entry 2]
        set pick [format "abs(w - %se-6) < 5e-10 && abs(s - %se-6) < 5e-10 && abs(d - %se-6) < 5e-10 && abs(nr_r - %s) < 0.5 ? %d : %s" \
            [dict get $sizes w] [dict get $sizes s] [dict get $sizes d] [dict get $sizes nr_r] $index $pick]
        incr index -1
    }
    lappend lines ".param pick = {$pick}"

    set elements {l1 rdc rskin lskin cs cox_open_half rsi_double csi_half}
    if {$shielded} { lappend elements cox_shield_half rsh_double csh_half }
    foreach name $elements {
        set value 0
        set index [llength $entries]
        foreach entry [lreverse $entries] {
            set model [lindex $entry 3]
            switch -- $name {
                cox_open_half { set number [expr {[dict get $model cox_open] / 2.0}] }
                cox_shield_half { set number [expr {([dict get $model cox] - [dict get $model cox_open]) / 2.0}] }
                rsi_double - rsh_double { set number [expr {[dict get $model [string range $name 0 2]] * 2.0}] }
                csi_half - csh_half { set number [expr {[dict get $model [string range $name 0 2]] / 2.0}] }
                default { set number [dict get $model $name] }
            }
            set value [format "pick == %d ? %.9g : %s" $index $number $value]
            incr index -1
        }
        lappend lines ".param $name = {$value}"
    }

    lappend lines "Rsizes_match_no_spiral_of_the_project sub nomatch {1 / pick}" \
        "L1 LA n1 {l1}" "R1 n1 n2 {rdc}" "Rskin n2 LB {rskin}" "Lskin n2 LB {lskin}" "C1 LA LB {cs}"
    foreach side {a b} port {LA LB} {
        if {$shielded} {
            lappend lines "Cox_$side $port shield_$side {cox_shield_half * oxide}" \
                "Rsh_$side shield_$side sub {rsh_double}" \
                "Csh_$side shield_$side substrate_$side {csh_half}"
        }
        lappend lines "Coxo_$side $port substrate_$side {cox_open_half * oxide}" \
            "Rsi_$side substrate_$side sub {rsi_double}" "Csi_$side substrate_$side sub {csi_half}"
    }
    lappend lines ".ends inductor2" ""
    join $lines \n
}

# relative difference of a figure from its reference, and whether it is
# within the tolerance
proc greenhouse::agree {value reference tolerance} {
    foreach number [list $value $reference $tolerance] {
        if {![string is double -strict $number]} { error "greenhouse: '$number' is not a number" }
    }
    if {$reference == 0} { error "greenhouse: a reference of zero" }
    set difference [expr {abs($value - $reference) / abs($reference)}]
    list [expr {$difference <= $tolerance}] $difference
}
