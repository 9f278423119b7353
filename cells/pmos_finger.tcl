set f [pmos_finger 2.0 0.13 0 0 bottom]
lassign [dict get $f extent] x1 y1 x2 y2
set ring [guard_ring n [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]]
lassign $ring rx1 ry1 rx2 ry2
set edge $leaf::rule(nwell_pact)
leaf::rect nwell [expr {$rx1 - $edge}] [expr {$ry1 - $edge}] [expr {$rx2 + $edge}] [expr {$ry2 + $edge}]
leaf::pin D m1 {*}[dict get $f d] 1
leaf::pin G m1 {*}[dict get $f g] 2
leaf::pin S m1 {*}[dict get $f s] 3
leaf::pin B m1 $rx1 $ry1 $rx2 [expr {$ry1 + 0.34}] 4
