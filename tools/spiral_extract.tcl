# usage: tclsh tools/spiral_extract.tcl CELL BUILD
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/lib/extract.tcl

proc fail {message} {
    puts stderr "spiral_extract: $message"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: tclsh tools/spiral_extract.tcl CELL BUILD" }
lassign $argv cell build
set build [file normalize $build]
set gds $build/gds/$cell.gds
if {![file readable $gds]} { fail "no layout $gds" }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

set work $build/extracted/$cell.magic
file delete -force $work
file mkdir $work
set fd [open $work/extract.tcl w]
puts $fd [join [list \
    "gds readonly true" "gds read [list $gds]" "load [list $cell]" "select top cell" \
    "extract do local" "extract all" "ext2spice cthresh 0" "ext2spice subcircuit top on" \
    "ext2spice -o [list $cell.spice]" "quit -noprompt"] \n]
close $fd

if {[catch {exec sh -c "cd [list $work] && magic -dnull -noconsole -rcfile [list $rcfile] extract.tcl > magic.log 2>&1 < /dev/null"} message]} {
    fail "magic failed on $cell: $message (see $work/magic.log)"
}
if {![file readable $work/$cell.spice]} { fail "magic wrote no netlist for $cell (see $work/magic.log)" }

if {[catch {
    set fd [open $work/$cell.spice]
    set farads [extract::winding_farads [read $fd] $cell]
    close $fd
    set sizes [extract::read_sizes $build/gds/$cell.spiral]
    if {[dict get $sizes cell] ne $cell} { error "the sizes file is for [dict get $sizes cell]" }
    set text [extract::netlist $cell $sizes $farads]
} message]} {
    fail "$cell: $message"
}
set out $build/extracted/$cell.spice
set fd [open $out.partial w]
puts -nonewline $fd $text
close $fd
file rename -force $out.partial $out
