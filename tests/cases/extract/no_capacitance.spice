* the winding with no capacitance
.subckt spiral_oct LB GND
.ends
