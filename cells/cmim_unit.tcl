set unit [cmim_unit 10.0 10.0 0 0]
leaf::pin TOP m6 {*}[dict get $unit top] 1
lassign [dict get $unit bottom] x1 y1 x2 y2
leaf::pin BOTTOM m5 $x1 $y1 $x2 [expr {$y1 + $leaf::passive(mim_m5)}] 2
