# usage: tclsh tools/spiral_sections.tcl TURNS WIDTH SPACE RADIUS FEED ?FREQUENCY?
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spiral stack current greenhouse} { source $root/lib/$part.tcl }
set spiral::dry 1

if {[llength $argv] ni {5 6}} {
    puts stderr "usage: tclsh tools/spiral_sections.tcl TURNS WIDTH SPACE RADIUS FEED ?FREQUENCY?"
    exit 1
}
lassign $argv turns width space radius feed frequency
if {$frequency eq ""} { set frequency 10e9 }

if {[catch {
    set stack [stack::read]
    set geometry [spiral_oct $turns $width $space $radius $feed]
    greenhouse::model $geometry $stack $frequency 0.5
} message]} {
    puts stderr "spiral_sections: $message"
    exit 1
}

# every cross-section that the model solved: rectangles in um, resistivity
# in ohm m, and the resistance per length in ohm/m at each frequency
puts "# cross-sections of the model of spiral_oct [lrange $argv 0 4], from lib/greenhouse.tcl"
foreach section [greenhouse::solved] {
    lassign $section key conductors resistances
    lassign $key layer frequencies
    puts "section [expr {$layer eq "TopVia2" ? "via" : "line"}] $layer frequencies $frequencies"
    set k 0
    foreach conductor $conductors {
        set values [lmap row $resistances {format %.9g [lindex $row $k]}]
        puts "conductor [format %.9g [dict get $conductor rho]] [dict get $conductor current] $values"
        foreach rect [dict get $conductor rects] {
            puts "rect [join [lmap value $rect {format %.6f $value}]]"
        }
        incr k
    }
    puts "end"
}
