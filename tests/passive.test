package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {leaf passive} { source [file join $root lib $part.tcl] }

# geometry only: leaf::rect paints nothing while dry
set leaf::dry 1

test passive-rppd-1.1 "width under Rppd.a" -body {
    rppd_unit 0.45 5.0 0 0
} -returnCodes error -result {leaf: rppd width 0.45 under 0.50 um}

test passive-rppd-1.2 "salicide block under Rppd.e" -body {
    rppd_unit 0.5 0.45 0 0
} -returnCodes error -result {leaf: rppd length 0.45 under 0.50 um}

test passive-rppd-2.1 "terminals and extent" -body {
    set unit [rppd_unit 0.5 5.0 0 0]
    list [dict get $unit p] [dict get $unit m] [dict get $unit extent]
} -result {{0.020 0.020 0.280 0.480} {5.580 0.020 5.840 0.480} {0.000 0.000 5.860 0.500}}

test passive-rppd-2.2 "moved with its origin, on the grid" -body {
    dict get [rppd_unit 1.0 2.0 1.003 -2.0] m
} -result {3.585 -1.980 3.845 -1.020}

test passive-cmim-1.1 "side under MIM.a" -body {
    cmim_unit 1.1 10.0 0 0
} -returnCodes error -result {leaf: MIM side under 1.14 um}

test passive-cmim-1.2 "area under MIM.f" -body {
    cmim_unit 1.14 1.14 0 0
} -returnCodes error -result {leaf: MIM area under 1.30 um2}

test passive-cmim-2.1 "plates and extent" -body {
    set unit [cmim_unit 10.0 10.0 0 0]
    list [dict get $unit top] [dict get $unit bottom] [dict get $unit extent]
} -result {{0.600 0.600 10.600 10.600} {0.000 0.000 11.200 11.200} {0.000 0.000 11.200 11.200}}

set leaf::dry 0
cleanupTests
