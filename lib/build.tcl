# magic batch driver: CELL and BUILD come from the environment
set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(CELL)
set build $env(BUILD)
set place_file $build/gds/$cell.place

proc fail {message} {
    puts stderr "build: $message"
    exit 1
}

foreach part {place leaf tile passive spiral dac} {
    source $root/lib/$part.tcl
}
set leaf::npn_gds $build/npn/npn13g2_core.gds
drc off
snap internal
load $cell -silent
if {[catch {source $root/cells/$cell.tcl} message]} {
    puts stderr $::errorInfo
    fail "$cell: $message"
}
select top cell
expand
file mkdir $build/mag $build/gds
if {[catch {
    gds write $build/gds/$cell.gds
    save $build/mag/$cell
} message]} {
    fail "$cell: $message"
}
quit -noprompt
