package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {place leaf tile} { source [file join $root lib $part.tcl] }

# argument errors are raised before anything is painted
test tile-mirror-1.1 "one output short" -body {
    mirror_cc n 2.0 1.0 {ref 2 out0 2 out1 4} 2 {IREF OUT0} VSS /dev/null demo
} -returnCodes error -result {tile: 2 outputs for 3 segments}

test tile-mirror-1.2 "one output too many" -body {
    mirror_cc n 2.0 1.0 {ref 2 out0 2} 2 {IREF OUT0 OUT1} VSS /dev/null demo
} -returnCodes error -result {tile: 3 outputs for 2 segments}

test tile-mirror-1.3 "leaves that do not fill the rows" -body {
    mirror_cc n 2.0 1.0 {ref 2 out0 3} 2 {IREF OUT0} VSS /dev/null demo
} -returnCodes error -result {tile: 5 leaves do not fill 2 rows}

test tile-pair-1.1 "odd fingers a side" -body {
    pair_id n 1.0 0.5 3 {A {s S d DA g GA} B {s S d DB g GB}} VSS /dev/null demo
} -returnCodes error -match glob -result {place: an interdigitated pair needs an even*}

test tile-hbt-1.1 "separate collectors, shared emitter" -body {
    tile::hbt_levels {A {c CA b BA e E} B {c CB b BB e E}} SUB
} -result {BA b CA c E e BB b CB c}

test tile-hbt-1.2 "shared collector" -body {
    dict get [tile::hbt_levels {A {c VCC b BA e EA} B {c VCC b BB e EB}} SUB] VCC
} -result c

test tile-hbt-1.3 "a collector that is the other base" -body {
    tile::hbt_levels {A {c X b BA e E} B {c CB b X e E}} SUB
} -returnCodes error -result {tile: net X is on two levels}

test tile-hbt-1.4 "the other base that is a collector" -body {
    tile::hbt_levels {A {c CA b X e E} B {c X b BB e E}} SUB
} -returnCodes error -result {tile: net X is on two levels}

test tile-hbt-1.5 "an emitter on the substrate" -body {
    tile::hbt_levels {A {c CA b BA e SUB} B {c CB b BB e SUB}} SUB
} -returnCodes error -result {tile: net SUB is also the substrate}

test tile-hbt-1.6 "a device missing" -body {
    tile::hbt_levels {A {c CA b BA e E}} SUB
} -returnCodes error -result {tile: nets must name devices A and B}

test tile-hbt-1.7 "a terminal missing" -body {
    tile::hbt_levels {A {c CA b BA} B {c CB b BB e E}} SUB
} -returnCodes error -result {tile: no e net for device A}

test tile-hbt-1.8 "argument errors come before the unit is read" -body {
    hbt_pair 2 {A {c X b BA e E} B {c CB b X e E}} SUB 1 /dev/null demo
} -returnCodes error -result {tile: net X is on two levels}

cleanupTests
