* LA and LB on two nets, as if the winding were cut
.subckt spiral_oct LA LB GND
C0 LA GND 15.0f
C1 LB GND 15.0f
.ends
