package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib extract.tcl]

proc case_text {name} {
    set fd [open [file join $::root tests cases extract $name]]
    set text [read $fd]
    close $fd
    return $text
}

proc fixture_text {name} {
    set fd [open [file join $::root tests fixtures $name]]
    set text [read $fd]
    close $fd
    return $text
}

test extract-farads-1.1 "Magic's netlist of the spiral" -body {
    format %.4g [expr {[extract::winding_farads [fixture_text spiral_oct.magic.spice] spiral_oct] * 1e15}]
} -result 30.85

test extract-farads-1.2 "capacitors summed, either node order, either unit" -body {
    format %.4g [expr {[extract::winding_farads [case_text two_caps.spice] spiral_oct] * 1e15}]
} -result 30

test extract-farads-2.1 "a capacitor to another net" -body {
    extract::winding_farads [case_text wrong_net.spice] spiral_oct
} -returnCodes error -result {extract: a capacitor between LB and VCC, not from the winding to GND}

test extract-farads-2.2 "an element other than a capacitor" -body {
    extract::winding_farads [case_text resistor.spice] spiral_oct
} -returnCodes error -result {extract: unexpected line 'R0 LB GND 1k'}

test extract-farads-2.3 "no subcircuit" -body {
    extract::winding_farads [case_text no_subckt.spice] spiral_oct
} -returnCodes error -result {extract: no whole .subckt spiral_oct}

test extract-farads-2.4 "no capacitance" -body {
    extract::winding_farads [case_text no_capacitance.spice] spiral_oct
} -returnCodes error -result {extract: no winding capacitance}

test extract-farads-2.5 "LA and LB on two nets" -body {
    extract::winding_farads [case_text split_leads.spice] spiral_oct
} -returnCodes error -result {extract: ports LA LB GND are not one winding net and GND}

test extract-farads-2.6 "a value that is not a number" -body {
    extract::winding_farads [case_text bad_value.spice] spiral_oct
} -returnCodes error -result {extract: cannot read the value thirtyf}

test extract-farads-2.7 "another cell's netlist" -body {
    extract::winding_farads [fixture_text spiral_oct.magic.spice] spiral_oct_2t
} -returnCodes error -result {extract: a subcircuit spiral_oct, not spiral_oct_2t}

test extract-farads-2.8 "an empty netlist" -body {
    extract::winding_farads "" spiral_oct
} -returnCodes error -result {extract: no whole .subckt spiral_oct}

test extract-value-1.1 "SPICE scales" -body {
    lmap text {1.5meg 2k 3m 4u 5n 6p 7f 8a 9 1e-3 .5 1.5MEG 2F} { format %.3g [extract::value $text] }
} -result {1.5e+06 2e+03 0.003 4e-06 5e-09 6e-12 7e-15 8e-18 9 0.001 0.5 1.5e+06 2e-15}

test extract-value-2.1 "a unit that is no scale" -body {
    extract::value 3x
} -returnCodes error -result {extract: cannot read the value 3x}

test extract-value-2.2 "two signs" -body {
    extract::value --3
} -returnCodes error -result {extract: cannot read the value --3}

test extract-sizes-1.1 "the sizes of the built spiral" -body {
    set sizes [extract::read_sizes [file join $root tests cases extract spiral_oct.spiral]]
    list [dict get $sizes cell] [dict get $sizes deck_w] [dict get $sizes deck_d] [dict get $sizes deck_nr_r]
} -result {spiral_oct 9.998 88.832 2}

test extract-sizes-2.1 "a missing file" -body {
    extract::read_sizes [file join $root tests cases extract absent.spiral]
} -returnCodes error -match glob -result {extract: cannot read */absent.spiral}

test extract-sizes-2.2 "no d" -body {
    extract::read_sizes [file join $root tests cases extract no_deck_d.spiral]
} -returnCodes error -match glob -result {extract: */no_deck_d.spiral: no deck_d}

test extract-sizes-2.3 "a word for s" -body {
    extract::read_sizes [file join $root tests cases extract bad_deck_s.spiral]
} -returnCodes error -match glob -result {extract: */bad_deck_s.spiral: deck_s is not a positive number: three}

test extract-sizes-2.4 "d of zero" -body {
    extract::read_sizes [file join $root tests cases extract zero_deck_d.spiral]
} -returnCodes error -match glob -result {extract: */zero_deck_d.spiral: deck_d is not a positive number: 0.000}

test extract-sizes-2.5 "a garbled line" -body {
    extract::read_sizes [file join $root tests cases extract garbled.spiral]
} -returnCodes error -match glob -result {extract: */garbled.spiral: cannot read 'deck_w 9.998 um'}

test extract-netlist-1.1 "the inductor and half the winding at each end" -body {
    set sizes [extract::read_sizes [file join $root tests cases extract spiral_oct.spiral]]
    lrange [split [extract::netlist spiral_oct $sizes 30.8481e-15] \n] 3 end
} -result {{.subckt spiral_oct LA LB GND} {XL1 LA LB GND inductor2 w=9.998u s=2.998u d=88.832u nr_r=2 oxide=0} {Cwinding_a LA GND 15.424f} {Cwinding_b LB GND 15.424f} {.ends spiral_oct} {}}
