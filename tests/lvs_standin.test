package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks lvs_standin.tcl]

proc text_of {args} {
    set fd [open [file join $::root {*}$args]]
    set text [read $fd]
    close $fd
    return $text
}

# a run folder of the tests' own under build/
proc lvs_folder {name} {
    set folder [file join $::root build test lvs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the committed schematic of a cell with one size scaled
proc moved {cell size factor} {
    set fd [open [file join $::root netlist $cell.spice]]
    set text [read $fd]
    close $fd
    if {![regexp "\\s$size=(\[0-9.\]+)u" $text -> value]} { error "no $size in $cell" }
    set text [regsub "(\\s$size=)\[0-9.\]+u" $text "\\1[format %.4f [expr {$value * $factor}]]u"]
    set path [file join [lvs_folder $cell-$size] $cell.spice]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

proc built {cell} { file join $::root build gds $cell.gds }

proc run_deck {cell netlist} {
    standin::run $cell [built $cell] $netlist [lvs_folder $cell-run]
}

set spiral "L1 LA LB GND inductor w=9.998u s=2.998u d=88.832u nr_r=2"

proc with_d {factor} {
    format "L1 LA LB GND inductor w=9.998u s=2.998u d=%.5fu nr_r=2" [expr {88.832 * $factor}]
}

test lvs-cells-1.1 "the project's tool rows" -body {
    standin::cells [file join $root signoff pending]
} -result {spiral_1t_350p spiral_1t_450p spiral_1t_550p spiral_oct spiral_oct_2t}

test lvs-cells-1.2 "lvs rows with a tool reason, once each" -body {
    standin::cells [file join $root tests cases lvs pending.txt]
} -result {spiral_a spiral_b}

test lvs-cells-2.1 "a missing pending list" -body {
    standin::cells [file join $root tests cases lvs absent.txt]
} -returnCodes error -match glob -result {lvs stand-in: no pending list at */absent.txt}

test lvs-copy-1.1 "the inductor2 call becomes an L element of class inductor" -body {
    standin::schematic_copy [text_of netlist spiral_oct.spice]
} -match glob -result {*
.subckt spiral_oct LA LB GND
*
LL1 LA LB GND inductor w=9.998u s=2.998u d=88.832u nr_r=2
.ends*}

test lvs-copy-1.2 "other calls stay" -body {
    standin::schematic_copy "XM1 D G S B sg13_lv_nmos w=1u l=0.13u\nxl2 A B G inductor3 w=2u"
} -result "XM1 D G S B sg13_lv_nmos w=1u l=0.13u\nxl2 A B G inductor3 w=2u"

test lvs-verdict-1.1 "the deck's log of a match" -body {
    standin::verdict [file join $root tests fixtures lvs spiral_oct_match.txt]
} -result match

test lvs-verdict-1.2 "the deck's log of a mismatch" -body {
    standin::verdict [file join $root tests fixtures lvs spiral_oct_mismatch.txt]
} -result mismatch

test lvs-verdict-2.1 "a log with no verdict" -body {
    standin::verdict [file join $root tests cases lvs no_verdict.txt]
} -returnCodes error -match glob -result {lvs stand-in: */no_verdict.txt has no verdict}

test lvs-verdict-2.2 "a log with both verdicts" -body {
    standin::verdict [file join $root tests cases lvs both.txt]
} -returnCodes error -match glob -result {lvs stand-in: */both.txt says both match and mismatch}

test lvs-verdict-2.3 "no log" -body {
    standin::verdict [file join $root tests cases lvs absent.txt]
} -returnCodes error -match glob -result {lvs stand-in: no deck log at */absent.txt}

test lvs-sizes-1.1 "the deck's extracted spiral" -body {
    set found [standin::inductors [text_of tests fixtures lvs spiral_oct_extracted.cir]]
    set device [lindex $found 0]
    list [llength $found] [dict get $device nodes] \
        [dict map {name size} [dict get $device sizes] { format "%.6g %s" {*}$size }]
} -result {1 {LA LB GND} {w {9.998e-06 9.998u} s {2.998e-06 2.998u} d {8.8832e-05 88.832u} nr_r {2 2}}}

test lvs-sizes-2.1 "a size that is not a number" -body {
    standin::inductors "L1 LA LB GND inductor w=wide s=2.998u"
} -returnCodes error -result {extract: cannot read the value wide}

test lvs-sizes-2.2 "a parameter without a value" -body {
    standin::inductors "L1 LA LB GND inductor w=9.998u s="
} -returnCodes error -result {lvs stand-in: cannot read 's=' in 'L1 LA LB GND inductor w=9.998u s='}

test lvs-compare-1.1 "equal sizes" -body {
    standin::compare [standin::inductors $spiral] [standin::inductors [text_of tests fixtures lvs spiral_oct_extracted.cir]]
} -result {}

test lvs-compare-1.2 "d 0.99 % over and under the drawn value" -body {
    list [standin::compare [standin::inductors [with_d 1.0099]] [standin::inductors $spiral]] \
        [standin::compare [standin::inductors [with_d 0.9901]] [standin::inductors $spiral]]
} -result {{} {}}

test lvs-compare-1.3 "d 1.01 % over the drawn value" -body {
    standin::compare [standin::inductors [with_d 1.0101]] [standin::inductors $spiral]
} -result {{d of the inductor on LA LB GND is 89.72920u in the schematic and 88.832u in the layout}}

test lvs-compare-1.4 "d 1.01 % under the drawn value" -body {
    standin::compare [standin::inductors [with_d 0.9899]] [standin::inductors $spiral]
} -result {{d of the inductor on LA LB GND is 87.93480u in the schematic and 88.832u in the layout}}

test lvs-compare-1.5 "two inductors paired by their nodes, in either order" -body {
    set one "L1 A B G inductor w=10u d=90u"
    set two "L2 C D G inductor w=12u d=120u"
    list [standin::compare [standin::inductors "$one\n$two"] [standin::inductors "$two\n$one"]] \
        [standin::compare [standin::inductors "$two\n$one"] [standin::inductors "$one\n$two"]]
} -result {{} {}}

test lvs-compare-2.1 "no extracted inductor" -body {
    standin::compare [standin::inductors $spiral] {}
} -result {{no extracted inductor on LA LB GND}}

test lvs-compare-2.2 "an extracted inductor without a schematic twin" -body {
    standin::compare {} [standin::inductors $spiral]
} -result {{an extracted inductor on LA LB GND has no schematic twin}}

test lvs-compare-2.3 "an extracted inductor without d" -body {
    standin::compare [standin::inductors $spiral] [standin::inductors "1\$1 LA LB GND inductor w=9.998u s=2.998u nr_r=2"]
} -result {{the inductor on LA LB GND has no extracted d}}

test lvs-run-1.1 "spiral_oct matches" -body {
    string is double -strict [run_deck spiral_oct [file join $root netlist spiral_oct.spice]]
} -result 1

test lvs-run-1.2 "spiral_oct_2t matches" -body {
    string is double -strict [run_deck spiral_oct_2t [file join $root netlist spiral_oct_2t.spice]]
} -result 1

test lvs-run-1.3 "the single turn, one piece of TopMetal2 with nr_r 1, matches" -body {
    string is double -strict [run_deck spiral_1t_350p [file join $root netlist spiral_1t_350p.spice]]
} -result 1

test lvs-run-2.1 "a schematic with d 2 % over the drawn spiral" -body {
    run_deck spiral_oct [moved spiral_oct d 1.02]
} -returnCodes error -result {lvs stand-in: spiral_oct: d of the inductor on LA LB GND is 90.6086u in the schematic and 88.832u in the layout (1 % allowed)}

test lvs-run-2.2 "a schematic with w 2 % over the drawn spiral" -body {
    run_deck spiral_oct [moved spiral_oct w 1.02]
} -returnCodes error -result {lvs stand-in: spiral_oct: w of the inductor on LA LB GND is 10.1980u in the schematic and 9.998u in the layout (1 % allowed)}

test lvs-run-2.3 "a schematic that the deck does not match" -body {
    set folder [lvs_folder spiral_oct-inductor2]
    set path [file join $folder spiral_oct.spice]
    set fd [open $path w]
    puts $fd ".subckt spiral_oct LA LB GND\nL1 LA GND GND inductor2 w=9.998u s=2.998u d=88.832u nr_r=2\n.ends"
    close $fd
    run_deck spiral_oct $path
} -returnCodes error -match glob -result {lvs stand-in: the kit's deck does not match spiral_oct (see */spiral_oct.log)}

test lvs-run-3.1 "a missing layout" -body {
    standin::run spiral_oct [file join $root build gds absent.gds] [file join $root netlist spiral_oct.spice] \
        [lvs_folder absent]
} -returnCodes error -match glob -result {lvs stand-in: no layout at */absent.gds}

test lvs-run-3.2 "a missing schematic" -body {
    standin::run spiral_oct [built spiral_oct] [file join $root netlist absent.spice] [lvs_folder absent]
} -returnCodes error -match glob -result {lvs stand-in: no schematic netlist at */absent.spice}

test lvs-run-3.3 "a layout that is not GDS" -body {
    set folder [lvs_folder garbled]
    set gds [file join $folder spiral_oct.gds]
    set fd [open $gds w]
    puts $fd "not a layout"
    close $fd
    standin::run spiral_oct $gds [file join $root netlist spiral_oct.spice] [file join $folder run]
} -returnCodes error -match glob -result {lvs stand-in: the deck did not run on spiral_oct (see */run_lvs.txt)}

test lvs-run-3.4 "no kit under PDK_ROOT" -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) [lvs_folder nokit]
} -body {
    run_deck spiral_oct [file join $root netlist spiral_oct.spice]
} -cleanup {
    if {$saved eq ""} { unset env(PDK_ROOT) } else { set env(PDK_ROOT) $saved }
} -returnCodes error -match glob -result {lvs stand-in: no LVS deck at */nokit/ihp-sg13g2/*/run_lvs.py}

cleanupTests
