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

cleanupTests
