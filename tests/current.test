package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib current.tcl]
set mu0 [expr {4e-7 * acos(-1)}]

# TopMetal2 of the kit's ITF: 0.011 ohm/sq, 3 um
set rho [expr {0.011 * 3e-6}]

proc line {x0 x1 {y0 0.0} {y1 3.0} {current 1.0}} {
    dict create rho $::rho current $current rects [list [list $x0 $x1 $y0 $y1]]
}

proc ratio {conductors frequency args} {
    lassign [lindex [dict get [lindex $conductors 0] rects] 0] x0 x1 y0 y1
    set dc [expr {$::rho / (($x1 - $x0) * ($y1 - $y0) * 1e-12)}]
    expr {[lindex [current::resistance $conductors $frequency {*}$args] 0 0] / $dc}
}

proc plate {thickness frequency} {
    set x [expr {$thickness * 1e-6 / [current::depth $::rho $frequency]}]
    expr {$x / 2 * (sinh($x) + sin($x)) / (cosh($x) - cos($x))}
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# hand points

test current-1.1 "the DC limit: a 10 um line at 1 MHz has its sheet resistance over its width" -body {
    set r [lindex [current::resistance [list [line 0 10]] 1e6] 0 0]
    list [near $r [expr {0.011 / 10e-6}] 0.05] [format %.5f [expr {$r / (0.011 / 10e-6)}]]
} -result {1 1.00000}

test current-1.2 "a strip of w/t 100 with its current held across the width against the two-sided plate formula" -body {
    set solved [ratio [list [line 0 300]] 10e9 1 8]
    set hand [plate 3.0 10e9]
    list [format %.3f $hand] [near $solved $hand 0.05]
} -result {1.507 1}

test current-1.3 "the 5 % bar of the hand points, just inside and just past, in both orders" -body {
    list [near 1.0499 1.0 0.05] [near 1.0501 1.0 0.05] [near 0.9501 1.0 0.05] [near 0.9499 1.0 0.05]
} -result {1 0 1 0}

test current-1.4 "the free strip crowds its current to the edges, far above the plate" -body {
    expr {[ratio [list [line 0 300]] 10e9 64 8] > 1.5 * [plate 3.0 10e9]}
} -result 1

test current-1.5 "a 10 um line of TopMetal2 at 10 GHz, about 1.8 times DC, where the one-sided formula gives 3.4" -body {
    set solved [ratio [list [line 0 10]] 10e9]
    set delta [expr {[current::depth $rho 10e9] * 1e6}]
    set one_sided [expr {3.0 / ($delta * (1 - exp(-3.0 / $delta)))}]
    list [format %.2f $solved] [format %.1f $one_sided]
} -result {1.80 3.4}

# proximity

test current-2.1 "a neighbour 3 um away with the same or the opposite current adds loss" -body {
    set alone [ratio [list [line 0 10]] 10e9]
    set same [ratio [list [line 0 10] [line 13 23]] 10e9]
    set opposite [ratio [list [line 0 10] [line 13 23 0.0 3.0 -1.0]] 10e9]
    list [expr {$same > $alone}] [expr {$opposite > $alone}]
} -result {1 1}

test current-2.2 "the middle of three lines carries less loss than the outer ones, which match" -body {
    set r [lindex [current::resistance [list [line 0 10] [line 13 23] [line 26 36]] 10e9] 0]
    lassign $r outer middle far
    list [expr {$middle < $outer}] [near $outer $far 1e-9]
} -result {1 1}

test current-2.3 "two lines give the same figures in either order" -body {
    set a [lindex [current::resistance [list [line 0 10] [line 13 20]] 10e9] 0]
    set b [lindex [current::resistance [list [line 13 20] [line 0 10]] 10e9] 0]
    list [near [lindex $a 0] [lindex $b 1] 1e-9] [near [lindex $a 1] [lindex $b 0] 1e-9] \
        [expr {abs([lindex $a 0] - [lindex $a 1]) > 0.01 * [lindex $a 0]}]
} -result {1 1 1}

test current-2.4 "a cross-section without mirror symmetry gives what its mirror image gives" -body {
    set a [lindex [current::resistance [list [line 0 10] [line 13 20 0.5 3.0]] 10e9] 0]
    set b [lindex [current::resistance [list [line -10 0] [line -20 -13 0.5 3.0]] 10e9] 0]
    list [near [lindex $a 0] [lindex $b 0] 1e-9] [near [lindex $a 1] [lindex $b 1] 1e-9]
} -result {1 1}

# mesh

test current-3.1 "cells grow from both edges and fill the span" -body {
    set edges [current::edges 0.0 10.0 8 0.1]
    set cells {}
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] { lappend cells [expr {$high - $low}] }
    list [llength $cells] [format %.4f [lindex $cells 0]] [format %.4f [lindex $cells end]] \
        [expr {[lindex $cells 3] > [lindex $cells 0]}] [lindex $edges end]
} -result {8 0.1000 0.1000 1 10.0}

test current-3.2 "an odd count of cells fails" -body {
    current::edges 0.0 10.0 7 0.1
} -returnCodes error -result "current: an odd count of 7 cells"

test current-3.3 "the exact mean of ln r meets the expansion where they hand over" -body {
    set a {0.0 1.0 0.0 0.5}
    set b {4.5 5.5 0.2 1.0}
    set exact [current::mean_log $a $b]
    set current::near 1e9
    set far [current::mean_log $a $b]
    set current::near 4.0
    near $exact $far 1e-4
} -result 1

# inputs

test current-4.1 "no conductors fail" -body {
    current::resistance {} 10e9
} -returnCodes error -result "current: no conductors"

test current-4.2 "a conductor without current fails" -body {
    current::resistance [list [line 0 10 0.0 3.0 0.0]] 10e9
} -returnCodes error -result "current: a conductor carries '0.0'"

test current-4.3 "a garbled frequency fails" -body {
    current::resistance [list [line 0 10]] 10GHz
} -returnCodes error -result "current: frequency '10GHz'"

test current-4.4 "a conductor without a resistivity fails" -body {
    current::resistance [list [dict create current 1.0 rects {{0 1 0 1}}]] 10e9
} -returnCodes error -result "current: a conductor has no rho"

test current-4.5 "a rectangle of no width fails" -body {
    current::resistance [list [line 5 5]] 10e9
} -returnCodes error -result "current: no cells from 5 to 5"

cleanupTests
