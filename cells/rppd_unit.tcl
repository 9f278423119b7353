set unit [rppd_unit 0.5 5.0 0 0]
lassign [dict get $unit extent] x1 y1 x2 y2
set ring [guard_ring p [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]]
leaf::pin P m1 {*}[dict get $unit p] 1
leaf::pin M m1 {*}[dict get $unit m] 2
lassign $ring rx1 ry1 rx2 ry2
leaf::pin B m1 $rx1 $ry1 $rx2 [expr {$ry1 + 0.34}] 3
