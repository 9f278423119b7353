package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {leaf spiral stack current greenhouse} { source [file join $root lib $part.tcl] }
set cases [file join $root tests cases]
set spiral::dry 1
set kit [stack::read]
set mu0 [expr {4e-7 * acos(-1)}]

proc segment {x1 y1 x2 y2 {layer TopMetal2} {width 10.0}} {
    dict create from [list $x1 $y1] to [list $x2 $y2] width $width layer $layer
}

proc prepared {args} {
    greenhouse::prepare $args $::kit
}

proc near {value reference tolerance} {
    lindex [greenhouse::agree $value $reference $tolerance] 0
}

proc cell_model {cell} {
    set geometry [spiral_oct {*}[dict values [dict get $spiral::cells $cell]]]
    list $geometry [greenhouse::model $geometry $::kit 10e9 0.5]
}

# stack

test stack-1.1 "the kit's stack gives the isolator and metal thicknesses of the process specification" -body {
    list [format %.3f [expr {[stack::bottom $kit TopMetal2] - [stack::top $kit TopMetal1]}]] \
        [format %.3f [expr {[stack::bottom $kit TopMetal1] - [stack::top $kit Metal5]}]] \
        [format %.3f [expr {[stack::bottom $kit Metal3] - [stack::top $kit Metal2]}]] \
        [dict get [stack::conductor $kit TopMetal2] thickness]
} -result {2.800 0.850 0.540 3.0}

test stack-1.2 "heights count dielectrics only" -body {
    set stack [stack::read [file join $cases stack small.itf]]
    list [stack::bottom $stack lower] [stack::top $stack lower] [stack::bottom $stack upper] \
        [dict get [stack::conductor $stack lower] rpsq]
} -result {1.0 1.5 4.0 0.1}

test stack-1.3 "dielectrics in series between two heights" -body {
    set stack [stack::read [file join $cases stack small.itf]]
    set eps0 8.8541878128e-12
    list [near [stack::per_area $stack 1.5 4.0] [expr {$eps0 * 4 / 2.5e-6}] 1e-12] \
        [near [stack::per_area $stack 0.0 4.0] [expr {$eps0 / (1.0 / 8 + 3.0 / 4) / 1e-6}] 1e-12]
} -result {1 1}

test stack-2.1 "a missing file fails" -body {
    stack::read [file join $cases stack nothing.itf]
} -returnCodes error -match glob -result "stack: cannot read *nothing.itf"

test stack-2.2 "a missing layer fails" -body {
    stack::conductor $kit Metal9
} -returnCodes error -match glob -result "stack: no conductor Metal9 in *"

test stack-2.3 "an unparsed line fails" -body {
    stack::read [file join $cases stack unparsed.itf]
} -returnCodes error -match glob -result "*unparsed.itf:4: cannot read 'CONDUCTOR upper *"

test stack-2.4 "a non-numeric value fails" -body {
    stack::read [file join $cases stack non_numeric.itf]
} -returnCodes error -match glob -result "*non_numeric.itf:5: ER of middle is not a number: four"

test stack-2.5 "a conductor without a sheet resistance fails" -body {
    stack::read [file join $cases stack no_rpsq.itf]
} -returnCodes error -match glob -result "*no_rpsq.itf:6: lower has no RPSQ"

test stack-2.6 "a conductor listed twice fails" -body {
    stack::read [file join $cases stack twice.itf]
} -returnCodes error -match glob -result "*conductor upper is listed twice"

test stack-2.7 "a file without layers fails" -body {
    stack::read [file join $cases stack empty.itf]
} -returnCodes error -match glob -result "stack: *empty.itf holds no layer stack"

test stack-2.8 "no dielectric above the stack" -body {
    set stack [stack::read [file join $cases stack small.itf]]
    stack::per_area $stack 1.5 7.0
} -returnCodes error -result "stack: the dielectrics end below 7.0 um"

test stack-3.1 "area capacitances against the process specification (section 2.17)" -body {
    set result {}
    foreach {low high min max} {
        Metal1 Metal2 54 82  Metal2 Metal3 54 82  Metal5 TopMetal1 36 49  TopMetal1 TopMetal2 10 16
    } {
        set aF [expr {[stack::per_area $kit [stack::top $kit $low] [stack::bottom $kit $high]] * 1e6}]
        lappend result [expr {$aF >= $min && $aF <= $max}]
    }
    set result
} -result {1 1 1 1}

test stack-3.2 "Metal1 to the substrate against CAMET1SUB, 31 to 43 aF/um2 (section 2.17)" -body {
    set aF [expr {[stack::per_area $kit 0.0 [stack::bottom $kit Metal1]] * 1e6}]
    list [format %.1f $aF] [expr {$aF >= 31 && $aF <= 43}]
} -result {28.7 1}

test stack-2.9 "a value that is not finite fails" -body {
    list [catch {stack::read [file join $cases stack nan.itf]} nan] $nan \
        [catch {stack::read [file join $cases stack inf.itf]} inf] $inf
} -match glob -result {1 {*nan.itf:4: THICKNESS of upper is not a number: NaN} 1 {*inf.itf:7: THICKNESS of bottom is not a number: Inf}}

# mutual inductance

test greenhouse-1.1 "parallel filaments in two layers against the closed form" -body {
    lassign [prepared [segment 0 0 100 0 TopMetal2] [segment 0 0 100 0 TopMetal1]] a b
    set d [expr {[stack::middle $kit TopMetal2] - [stack::middle $kit TopMetal1]}]
    set l 100.0
    set hand [expr {$mu0 / (2 * acos(-1)) * 1e-6 * ($l * log($l / $d + sqrt(1 + $l * $l / ($d * $d))) - hypot($l, $d) + $d)}]
    near [greenhouse::mutual $a $b] $hand 1e-9
} -result 1

test greenhouse-1.2 "collinear filaments away from one point: -2 l ln 2" -body {
    near [greenhouse::meeting 30.0 -30.0 1.0] [expr {-2 * 30.0 * log(2)}] 1e-12
} -result 1

test greenhouse-1.3 "Grover's inclined formula against the numeric integral" -body {
    set pairs {
        {0 0 50 0  60 10 90 40}
        {0 0 50 0  -20 -30 -50 -60}
        {0 0 80 0  100 -20 130 -50}
        {10 20 60 70  0 -40 70 -40}
    }
    set result {}
    foreach pair $pairs {
        lassign $pair x1 y1 x2 y2 x3 y3 x4 y4
        lassign [prepared [segment $x1 $y1 $x2 $y2] [segment $x3 $y3 $x4 $y4]] a b
        set exact [greenhouse::mutual $a $b]
        dict set b z [expr {[dict get $b z] + 1e-4}]
        lappend result [near [greenhouse::skew $a $b] $exact 1e-6]
    }
    set result
} -result {1 1 1 1}

test greenhouse-1.4 "mutuals are symmetric and follow the currents" -body {
    lassign [prepared [segment 0 0 50 0] [segment 60 10 90 40] [segment 90 40 60 10] [segment 60 0 60 50]] \
        a b reversed across
    set m [greenhouse::mutual $a $b]
    list [near [greenhouse::mutual $b $a] $m 1e-9] [near [greenhouse::mutual $a $reversed] [expr {-$m}] 1e-9] \
        [expr {$m > 0}] [expr {abs([greenhouse::mutual $a $across]) < 1e-20}]
} -result {1 1 1 1}

test greenhouse-1.5 "equal bars side by side use Greenhouse's distance" -body {
    lassign [prepared [segment 0 0 100 0] [segment 0 13 100 13] [segment 0 13 100 13 TopMetal2 9.0]] a b narrow
    set gmd [greenhouse::gmd 13.0 10.0]
    set l 100.0
    set hand [expr {$mu0 / (2 * acos(-1)) * 1e-6 * ($l * log($l / $gmd + sqrt(1 + $l * $l / ($gmd * $gmd))) - hypot($l, $gmd) + $gmd)}]
    list [near [greenhouse::mutual $a $b] $hand 1e-9] [expr {$gmd < 13.0}] \
        [expr {[greenhouse::mutual $a $narrow] < [greenhouse::mutual $a $b]}]
} -result {1 1 1}

test greenhouse-1.6 "Greenhouse's bar" -body {
    lassign [prepared [segment 0 0 200 0]] a
    set hand [expr {2e-7 * 200e-6 * (log(2 * 200 / 13.0) + 0.50049 + 13.0 / 600)}]
    near [greenhouse::self $a] $hand 1e-9
} -result 1

test greenhouse-1.7 "filaments on one line against the parallel formula a hair apart, either way round" -body {
    lassign [prepared [segment 0 0 50 0] [segment 63 0 100 0] [segment 100 0 63 0] [segment 63 0.001 100 0.001 TopMetal2 9.0]] \
        a b reversed apart
    set m [greenhouse::mutual $a $b]
    list [near $m [greenhouse::mutual $a $apart] 1e-6] [near [greenhouse::mutual $a $reversed] [expr {-$m}] 1e-12] \
        [near [greenhouse::mutual $b $a] $m 1e-12]
} -result {1 1 1}

test greenhouse-1.8 "filaments that overlap on one line fail" -body {
    lassign [prepared [segment 0 0 50 0] [segment 40 0 100 0]] a b
    greenhouse::mutual $a $b
} -returnCodes error -result "greenhouse: two segments overlap on one line"

# inputs

test greenhouse-2.1 "a segment of zero length fails" -body {
    prepared [segment 5 5 5 5]
} -returnCodes error -result "greenhouse: a segment of zero length at 5 5"

test greenhouse-2.2 "a segment without a width fails" -body {
    greenhouse::prepare [list [dict create from {0 0} to {1 0} layer TopMetal2]] $kit
} -returnCodes error -result "greenhouse: a segment has no width"

test greenhouse-2.3 "a garbled coordinate fails" -body {
    prepared [segment 0 0 1x 0]
} -returnCodes error -result "greenhouse: a segment holds '1x', not a number"

test greenhouse-2.4 "a segment on a layer the stack lacks fails" -body {
    prepared [segment 0 0 10 0 Metal9]
} -returnCodes error -match glob -result "stack: no conductor Metal9 *"

test greenhouse-2.5 "no segments fail" -body {
    greenhouse::prepare {} $kit
} -returnCodes error -result "greenhouse: no segments"

test greenhouse-2.6 "a geometry without its segments fails" -body {
    set geometry [spiral_oct 1.5 10.0 3.0 80.0 20.0]
    greenhouse::model [dict remove $geometry segments] $kit 10e9 0.5
} -returnCodes error -result "greenhouse: the geometry has no segments"

test greenhouse-2.7 "a frequency of zero fails" -body {
    greenhouse::model [spiral_oct 1.5 10.0 3.0 80.0 20.0] $kit 0 0.5
} -returnCodes error -match glob -result "greenhouse: frequency 0 *"

test greenhouse-2.8 "a garbled figure fails the comparison" -body {
    greenhouse::agree 1.0 one 0.01
} -returnCodes error -result "greenhouse: 'one' is not a number"

# the segment list is the drawing

test greenhouse-3.1 "every centre line lies on its drawn layer and the path runs from LA to LB" -body {
    set problems {}
    dict for {cell parameters} $spiral::cells {
        set geometry [spiral_oct {*}[dict values $parameters]]
        set metal7 [list {*}[dict get $geometry winding] [dict get $geometry la] [dict get $geometry stub]]
        set metal6 [dict get $geometry underpass]
        set previous {}
        foreach segment [dict get $geometry segments] {
            lassign [dict get $segment from] x1 y1
            lassign [dict get $segment to] x2 y2
            if {$previous ne "" && $previous ne [list $x1 $y1]} { lappend problems "$cell: a gap at $x1 $y1" }
            set previous [list $x2 $y2]
            set pieces [expr {[dict get $segment layer] eq "TopMetal2" ? $metal7 : $metal6}]
            foreach f {0.01 0.5 0.99} {
                set x [expr {($x1 + $f * ($x2 - $x1)) / 0.005}]
                set y [expr {($y1 + $f * ($y2 - $y1)) / 0.005}]
                set dot [list [list [expr {$x - 1}] [expr {$y - 1}]] [list [expr {$x + 1}] [expr {$y - 1}]] \
                    [list [expr {$x + 1}] [expr {$y + 1}]] [list [expr {$x - 1}] [expr {$y + 1}]]]
                set covered 0
                foreach piece $pieces {
                    if {[greenhouse::overlap $dot $piece] > 3.9 * 25e-6} { set covered 1 }
                }
                if {!$covered} { lappend problems "$cell: [dict get $segment layer] off its metal at $x $y" }
            }
        }
        foreach key {la_end lb_end} point [list [dict get [lindex [dict get $geometry segments] 0] from] $previous] {
            lassign [dict get $geometry $key] a b
            set middle [list [expr {([lindex $a 0] + [lindex $b 0]) * 0.0025}] [expr {([lindex $a 1] + [lindex $b 1]) * 0.0025}]]
            if {abs([lindex $middle 0] - [lindex $point 0]) > 1e-6 || abs([lindex $middle 1] - [lindex $point 1]) > 1e-6} {
                lappend problems "$cell: the path ends at $point, not at $key $middle"
            }
        }
    }
    set problems
} -result {}

# second opinions

test greenhouse-4.1 "Rdc and Cox of spiral_oct within 5 % of the hand calculation" -body {
    lassign [cell_model spiral_oct] geometry model

    # The spiral and its shield, section References: hand calculation
    list [near [dict get $model rdc] 1.012 0.05] [near [dict get $model cox] 29.7e-15 0.05]
} -result {1 1}

test greenhouse-4.2 "the 5 % bar, just inside and just past, in both orders" -body {
    list [near 1.0499 1.0 0.05] [near 1.0501 1.0 0.05] [near 1.0 1.0499 0.05] [near 1.0 1.0501 0.05]
} -result {1 0 1 1}

# the thesis's process differs, so its figure only catches a factor of 2
proc within_two {value reference} {
    expr {$value >= $reference / 2.0 && $value <= $reference * 2.0}
}

test greenhouse-4.3 "the thesis's 0.52 nH octagon beside spiral_oct, within a factor of 2" -body {
    lassign [cell_model spiral_oct] geometry model
    set ls [dict get $model ls]
    puts [format "spiral_oct: model Ls %.3f nH; thesis, table 3.3, 0.5 nH octagon (Cho): 0.52 nH measured" [expr {$ls * 1e9}]]
    within_two $ls 0.52e-9
} -result 1

test greenhouse-4.4 "the factor of 2, just inside and just past on either side" -body {
    list [within_two 0.2601 0.52] [within_two 0.2599 0.52] [within_two 1.0399 0.52] [within_two 1.0401 0.52]
} -result {1 0 1 0}

# the generated library in ngspice

proc ac_run {library sizes {oxide 1}} {
    set work [file join [tcltest::temporaryDirectory] ac[pid]]
    file mkdir $work
    set deck [file join $work ac.sp]
    set fd [open $deck w]
    puts $fd [join [list "inductor2 into LA with LB grounded" ".include [list $library]" \
        [format "X1 la 0 0 inductor2 w=%su s=%su d=%su nr_r=%s oxide=%d" \
            [dict get $sizes w] [dict get $sizes s] [dict get $sizes d] [dict get $sizes nr_r] $oxide] \
        "V1 la 0 dc 0 ac 1" ".control" "set numdgt=12" "foreach f 1e9 5e9 10e9" \
        "    ac lin 1 \$f \$f" "    let z = -1 / i(v1)" "    let lz = imag(z) / (2 * pi * real(frequency))" \
        "    let q = imag(z) / real(z)" "    echo point \$f" "    print lz" "    print q" "end" ".endc" ".end"] \n]
    close $fd
    set status [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $work
    if {$status} { error "ngspice failed: [lindex [split $output \n] end-1]\n$output" }
    set points {}
    foreach {-> f lz q} [regexp -all -inline {point (\S+)\s+lz = (\S+)\s+q = (\S+)} $output] {
        lappend points $f $lz $q
    }
    if {[llength $points] != 9} { error "ngspice printed no three points:\n$output" }
    return $points
}

# every point of an ngspice run against the model's closed form
proc ac_misses {points model tolerance} {
    set misses {}
    foreach {f lz q} $points {
        lassign [greenhouse::inductive $model $f] hand_lz hand_q
        foreach name {lz q} value [list $lz $q] hand [list $hand_lz $hand_q] {
            lassign [greenhouse::agree $value $hand $tolerance] ok difference
            if {!$ok} { lappend misses [format "%s at %g Hz off by %.2g" $name $f $difference] }
        }
    }
    return $misses
}

set library [file join $root models spiral.lib]

test greenhouse-5.1 "ngspice on models/spiral.lib gives the closed form of spiral_oct's pi" -body {
    lassign [cell_model spiral_oct] geometry model
    ac_misses [ac_run $library [dict get $geometry sizes]] $model 1e-6
} -result {}

test greenhouse-5.2 "a library with Cox and Csi swapped misses the closed form" -body {
    lassign [cell_model spiral_oct] geometry model
    set fd [open $library]
    set text [read $fd]
    close $fd
    set text [string map {"{cox_shield_half * oxide}" "{csi_half * oxide}" "substrate_a sub {csi_half}" "substrate_a sub {cox_shield_half}" "substrate_b sub {csi_half}" "substrate_b sub {cox_shield_half}"} $text]
    set swapped [makeFile $text swapped.lib]
    set misses [ac_misses [ac_run $swapped [dict get $geometry sizes]] $model 1e-6]
    removeFile swapped.lib
    expr {[llength $misses] > 0}
} -result 1

test greenhouse-5.3 "the 1e-6 bar, just inside and just past, in both orders" -body {
    list [near 1.00000099 1.0 1e-6] [near 1.00000101 1.0 1e-6] [near 1.0 1.00000099 1e-6] [near 1.0 1.00000101 1e-6]
} -result {1 0 1 0}

test greenhouse-5.4 "with oxide=0 the model leaves out Cox" -body {
    lassign [cell_model spiral_oct] geometry model
    set points [ac_run $library [dict get $geometry sizes] 0]
    list [ac_misses $points [dict replace $model cox 0.0 cox_open 0.0] 1e-6] [expr {[llength [ac_misses $points $model 1e-6]] > 0}]
} -result {{} 1}

test greenhouse-5.5 "sizes of no spiral of the project stop ngspice" -body {
    lassign [cell_model spiral_oct] geometry model
    ac_run $library [dict replace [dict get $geometry sizes] d 88.8]
} -returnCodes error -match glob -result "ngspice failed*sizes_match_no_spiral_of_the_project*"

test greenhouse-5.6 "each spiral cell picks its own values" -body {
    set result {}
    dict for {cell parameters} $spiral::cells {
        lassign [cell_model $cell] geometry model
        lappend result [ac_misses [ac_run $library [dict get $geometry sizes]] $model 1e-6]
    }
    list [expr {[llength $result] == [dict size $spiral::cells]}] [lsort -unique $result]
} -result {1 {{}}}

test greenhouse-5.7 "without a shield ngspice gives the closed form, and misses it with Cox and Csi swapped or Rsi doubled" -body {
    set geometry [spiral_oct 1.5 10.0 3.0 80.0 20.0]
    set geometry [dict replace $geometry strips {}]
    set model [greenhouse::model $geometry $kit 10e9 0.5]
    set bare [makeFile [greenhouse::library [list [list bare {} [dict get $geometry sizes] $model]] test] bare.lib]
    set fd [open $bare]
    set text [read $fd]
    close $fd
    set swapped [makeFile [string map {"{cox_open_half * oxide}" "{csi_half * oxide}" "sub {csi_half}" "sub {cox_open_half}"} $text] swapped.lib]
    set doubled [makeFile [string map {"sub {rsi_double}" "sub {2 * rsi_double}"} $text] doubled.lib]
    set result [list [ac_misses [ac_run $bare [dict get $geometry sizes]] $model 1e-6]]
    foreach mutant [list $swapped $doubled] {
        lappend result [expr {[llength [ac_misses [ac_run $mutant [dict get $geometry sizes]] $model 1e-6]] > 0}]
    }
    foreach name {bare.lib swapped.lib doubled.lib} { removeFile $name }
    set result
} -result {{} 1 1}

# series branch and vias

test greenhouse-7.1 "the skin branch gives Rs and Ls at the design frequency, Rs at twice it and the ITF's resistance at DC" -body {
    lassign [cell_model spiral_oct] geometry model
    set w [expr {2 * acos(-1) * 10e9}]
    lassign [greenhouse::series $model 10e9] re im
    lassign [greenhouse::series $model 1.0] dc
    set segments [greenhouse::prepare [dict get $geometry segments] $kit]
    lassign [greenhouse::ac_resistance $segments $kit {10e9 20e9}] lines lines2
    set rule [greenhouse::via_rule]
    set vias2 0.0
    foreach via [dict get $geometry vias] {
        set vias2 [expr {$vias2 + 1.1 / [greenhouse::via_cuts $via $rule] * [lindex [greenhouse::via_factor $kit $via $rule {10e9 20e9}] 1]}]
    }
    lassign [greenhouse::series $model 20e9] re2
    list [near $re [dict get $model rs] 1e-9] [near [expr {$im / $w}] [dict get $model ls] 1e-9] \
        [near $dc [dict get $model rdc] 1e-9] [near $re2 [expr {$lines2 + $vias2}] 1e-9] \
        [near [dict get $model rdc] [expr {[greenhouse::resistance $segments $kit] + [dict get $model vias]}] 1e-12]
} -result {1 1 1 1 1}

test greenhouse-7.2 "a skin effect that falls or grows fourfold has no branch" -body {
    list [catch {greenhouse::skin 1.0 2.0 1.9 10e9}] [catch {greenhouse::skin 1.0 2.0 5.0 10e9}] \
        [catch {greenhouse::skin 1.0 2.0 4.9 10e9}]
} -result {1 1 0}

test greenhouse-7.3 "TopVia2 cuts: 25 in a 10 um square by the kit's rule" -body {
    set rule [greenhouse::via_rule]
    list $rule [greenhouse::via_cuts {{0 0} {2000 0} {2000 2000} {0 2000}} $rule] \
        [greenhouse::via_cuts {{0 0} {2000 0} {2000 600} {0 600}} $rule]
} -result {{0.5 0.9 1.06} 25 5}

test greenhouse-7.4 "a via rule file without the rule fails" -body {
    greenhouse::via_rule [file join $cases stack small.itf]
} -returnCodes error -match glob -result "greenhouse: *small.itf has no squares-grid for via6"

test greenhouse-7.5 "a missing via rule file fails" -body {
    greenhouse::via_rule [file join $cases stack nothing.tech]
} -returnCodes error -match glob -result "greenhouse: cannot read *nothing.tech"

test greenhouse-7.6 "a via too small for a cut fails" -body {
    greenhouse::via_cuts {{0 0} {300 0} {300 300} {0 300}} {0.5 0.9 1.06}
} -returnCodes error -result "greenhouse: a via area holds no cut"

test greenhouse-7.7 "a segment is cut where a turn beside it starts and ends, and lines running the other way are left out" -body {
    set segments [prepared [segment 0 0 100 0] [segment 20 13 70 13] [segment 100 -13 0 -13] [segment 0 26 100 26 TopMetal1]]
    greenhouse::pieces $segments 0
} -result {{20.0 {{0.0 10.0}}} {50.0 {{0.0 10.0} {13.0 10.0}}} {30.0 {{0.0 10.0}}}}

test greenhouse-7.8 "a line's resistance follows the side of its neighbour in neither order" -body {
    set left [greenhouse::line_resistance $kit TopMetal2 {{-13.0 10.0} {0.0 10.0}} 10e9]
    set right [greenhouse::line_resistance $kit TopMetal2 {{0.0 10.0} {13.0 10.0}} 10e9]
    set alone [greenhouse::line_resistance $kit TopMetal2 {{0.0 10.0}} 10e9]
    list [near $left $right 1e-9] [expr {$left > $alone}] [near $alone [expr {1.80 * 0.011 / 10e-6}] 0.01]
} -result {1 1 1}

test greenhouse-7.9 "the TopVia2 array keeps its DC value at 1 MHz and rises by under 5 % at 10 GHz, its cuts held even by their resistance" -body {
    set rule [greenhouse::via_rule]
    lassign [greenhouse::via_factor $kit {{0 0} {2000 0} {2000 2000} {0 2000}} $rule {1e6 10e9}] low high
    list [format %.4f $low] [expr {$high > 1.0 && $high < 1.05}]
} -result {1.0000 1}

# the shield's ring

proc square {x y} {
    set x [expr {round($x / 0.005)}]
    set y [expr {round($y / 0.005)}]
    list [list [list $x $y] [list [expr {$x + 200}] $y] [list [expr {$x + 200}] [expr {$y + 200}]] [list $x [expr {$y + 200}]]]
}

test greenhouse-9.1 "two equal strips at the top and bottom of the ring: each arm carries half the charge two sides from the pin" -body {
    set side [expr {2 * 90.0 * tan(acos(-1) / 8)}]
    set strips [list [square -0.5 80.0] [square -0.5 -81.0]]
    set ring [greenhouse::ring_resistance $strips {88.5 91.5} 0.11]
    set hand [expr {2 * (0.11 / 3.0 * 2 * $side * 0.25)}]
    near $ring $hand 1e-6
} -result 1

test greenhouse-9.2 "a strip beside the pin adds no ring resistance, one beside the cut the whole arm" -body {
    set side [expr {2 * 90.0 * tan(acos(-1) / 8)}]
    list [format %.6f [greenhouse::ring_resistance [list [square 80.0 -0.5]] {88.5 91.5} 0.11]] \
        [near [greenhouse::ring_resistance [list [square -81.0 0.001]] {88.5 91.5} 0.11] [expr {0.11 / 3.0 * 4 * $side}] 0.01]
} -result {0.000000 1}

test greenhouse-9.3 "unequal strips in both orders on one arm give one figure" -body {
    set a [greenhouse::ring_resistance [list [square 60.0 60.0] [square 0.0 80.0] [square -60.0 60.0]] {88.5 91.5} 0.11]
    set b [greenhouse::ring_resistance [list [square -60.0 60.0] [square 0.0 80.0] [square 60.0 60.0]] {88.5 91.5} 0.11]
    near $a $b 1e-12
} -result 1

test greenhouse-9.4 "a shield without strips has no ring figure" -body {
    greenhouse::ring_resistance {} {88.5 91.5} 0.11
} -returnCodes error -result "greenhouse: a shield without strips"

test greenhouse-9.5 "spiral_oct's shield resistance is mostly its ring" -body {
    lassign [cell_model spiral_oct] geometry model
    list [expr {[dict get $model rsh_ring] > 0.9 * [dict get $model rsh]}] [expr {[dict get $model rsh] > 1.0}]
} -result {1 1}

# the ITF against the process specification

test stack-4.1 "TopMetal2 and TopMetal1 of the ITF: sheet resistance (section 2.13) and thickness (section 2.16)" -body {
    list [dict get [stack::conductor $kit TopMetal2] rpsq] [dict get [stack::conductor $kit TopMetal2] thickness] \
        [dict get [stack::conductor $kit TopMetal1] rpsq] [dict get [stack::conductor $kit TopMetal1] thickness]
} -result {0.011 3.0 0.018 2.0}

# oxide over the open centre

test greenhouse-8.1 "spiral_oct's underpass lies 89.32 um over the open centre and the feeds 12 um each outside the ring" -body {
    set geometry [spiral_oct 1.5 10.0 3.0 80.0 20.0]
    set segments [greenhouse::prepare [dict get $geometry segments] $kit]
    set edge [dict get $geometry edge]
    set open {}
    foreach segment $segments {
        set covered [expr {[greenhouse::inside $segment $edge] - [greenhouse::inside $segment [dict get $geometry hole]]}]
        set bare [expr {[dict get $segment length] - $covered}]
        if {$bare > 1e-6} { lappend open [dict get $segment layer] [format %.2f $bare] }
    }
    set open
} -result {TopMetal2 12.00 TopMetal1 89.32 TopMetal2 12.00}

# the library's writer

proc entry {cell turns {d 88.832} {strips 1}} {
    set model [dict create ls 1e-9 rs 1.0 rdc 0.5 vias 0.05 l1 0.98e-9 rskin 2.0 lskin 3e-11 frequency 10e9 \
        cs 1e-15 cox 1e-14 cox_open 2e-15 rsi 1000.0 csi 1e-14 shielded $strips rsh 0.01 csh 1e-13]
    list $cell [list turns $turns] [dict create w 9.998 s 2.998 d $d nr_r 2] $model
}

test greenhouse-6.1 "two spirals that the deck cannot tell apart fail" -body {
    greenhouse::library [list [entry one 1.5] [entry two 2.5]] test
} -returnCodes error -result "greenhouse: two and one give the deck the same sizes 9.998 2.998 88.832 2"

test greenhouse-6.2 "spirals with and without a shield in one library fail" -body {
    greenhouse::library [list [entry one 1.5 88.832 1] [entry two 2.5 90.0 0]] test
} -returnCodes error -result "greenhouse: spirals with and without a shield in one library"

test greenhouse-6.3 "no spirals fail" -body {
    greenhouse::library {} test
} -returnCodes error -result "greenhouse: no spirals for the library"

test greenhouse-6.4 "without a shield Cox ends on the substrate" -body {
    set text [greenhouse::library [list [entry one 1.5 88.832 0]] test]
    list [regexp -line {^Coxo_a LA substrate_a } $text] [regexp {Rsh_|Cox_a} $text]
} -result {1 0}

cleanupTests
