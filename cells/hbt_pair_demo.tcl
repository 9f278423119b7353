set nets {
    A {c CA b BA e E}
    B {c CB b BB e E}
}
set pair [hbt_pair 2 $nets SUB 1 $::place_file $::cell]
set index 1
foreach net {CA CB BA BB E} {
    lassign [dict get $pair tracks $net] layer box
    leaf::pin $net $layer {*}$box $index
    incr index
}
lassign [dict get $pair ring] x1 y1 x2 y2
leaf::pin SUB m1 $x1 $y1 $x2 [expr {$y1 + [dict get $pair tie_width]}] $index
