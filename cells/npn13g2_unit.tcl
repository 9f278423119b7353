set unit [npn13g2_unit 0 0]
leaf::pin C m1 {*}[dict get $unit c] 1
leaf::pin B m1 {*}[dict get $unit b] 2
leaf::pin E m2 {*}[dict get $unit e] 3
lassign [dict get $unit tie] x1 y1 x2 y2
leaf::pin SUB m1 $x1 $y1 $x2 [expr {$y1 + [dict get $unit tie_width]}] 4
