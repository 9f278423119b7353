set parameters {turns 1.5 width 10.0 space 3.0 radius 80.0 feed 20.0}
set spiral [spiral_oct {*}[dict values $parameters]]
set index 1
foreach {name box} [spiral::ports $spiral] {
    leaf::pin $name [expr {$name eq "GND" ? "m1" : "m7"}] {*}$box $index
    incr index
}
spiral::write_sizes $::build/gds/$::cell.spiral $::cell $parameters [dict get $spiral sizes]
