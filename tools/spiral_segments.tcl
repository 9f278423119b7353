# usage: tclsh tools/spiral_segments.tcl TURNS WIDTH SPACE RADIUS FEED
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spiral stack current greenhouse} { source $root/lib/$part.tcl }
set spiral::dry 1

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tools/spiral_segments.tcl TURNS WIDTH SPACE RADIUS FEED"
    exit 1
}
lassign $argv turns width space radius feed

if {[catch {
    set stack [stack::read]
    set geometry [spiral_oct $turns $width $space $radius $feed]
    set segments [greenhouse::prepare [dict get $geometry segments] $stack]
    set ls [greenhouse::inductance $segments]
} message]} {
    puts stderr "spiral_segments: $message"
    exit 1
}

# centre lines in um, current from the first point to the second, z at
# the middle of the layer
puts "# centre lines of spiral_oct $argv, from lib/spiral.tcl"
puts "spiral turns $turns width $width space $space radius $radius feed $feed"
foreach segment $segments {
    set x2 [expr {[dict get $segment x] + [dict get $segment length] * [dict get $segment ux]}]
    set y2 [expr {[dict get $segment y] + [dict get $segment length] * [dict get $segment uy]}]
    puts [format "segment %.6f %.6f %.6f %.6f %.6f %g %g %s" [dict get $segment x] [dict get $segment y] \
        $x2 $y2 [dict get $segment z] [dict get $segment width] [dict get $segment thickness] [dict get $segment layer]]
}
puts [format "ls %.9g" $ls]
