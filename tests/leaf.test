package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {place leaf tile} { source [file join $root lib $part.tcl] }
set good [file join $root tests cases npn13g2_core.ports]

proc ports_variant {name map} {
    set channel [open $::good]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} { error "ports_variant: $name is the good case" }
    makeFile $changed $name
}

test leaf-ports-1.1 "the unit's ports read back" -body {
    set ports [leaf::read_ports $good]
    list [dict get $ports tie_width] [dict get $ports emitter]
} -result {0.340 {-0.150 -0.765 0.150 -0.285}}

test leaf-ports-1.10 "the case is what the generator writes" -body {
    set out [makeFile "" fresh.gds]
    exec klayout -b -r [file join $root lib npn13g2_unit.py] -rd out=$out -rd ports=$out.ports
    set channel [open $out.ports]
    set fresh [read $channel]
    close $channel
    file delete $out.ports
    set channel [open $good]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

test leaf-ports-1.2 "a missing file" -body {
    leaf::read_ports [file join $root tests cases no_such.ports]
} -returnCodes error -match glob -result {leaf: cannot read *}

test leaf-ports-1.3 "a port left out" -body {
    leaf::read_ports [ports_variant short.ports {"tie -2.190" "ties -2.190"}]
} -returnCodes error -match glob -result {leaf: unknown port 'ties'*}

test leaf-ports-1.4 "a line cut short" -body {
    leaf::read_ports [ports_variant cut.ports {"0.150 -0.285\n" "0.150\n"}]
} -returnCodes error -match glob -result {leaf: bad line in *emitter*}

test leaf-ports-1.5 "a word for a number" -body {
    leaf::read_ports [ports_variant word.ports {"0.340" "wide"}]
} -returnCodes error -match glob -result {leaf: bad number 'wide'*}

test leaf-ports-1.6 "not a number" -body {
    leaf::read_ports [ports_variant nan.ports {"0.340" "nan"}]
} -returnCodes error -match glob -result {leaf: bad number 'nan'*}

test leaf-ports-1.7 "an empty box" -body {
    leaf::read_ports [ports_variant flat.ports {"base_right 0.500 -0.400 0.660" "base_right 0.660 -0.400 0.500"}]
} -returnCodes error -match glob -result {leaf: empty box for base_right*}

test leaf-ports-1.8 "a port given twice" -body {
    leaf::read_ports [ports_variant twice.ports {"base_left" "base_right"}]
} -returnCodes error -match glob -result {leaf: base_right twice*}

test leaf-ports-1.9 "an empty file" -body {
    leaf::read_ports [makeFile "" empty.ports]
} -returnCodes error -match glob -result {leaf: * has no tie_width}

cleanupTests
