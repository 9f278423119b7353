* a capacitance that is not a number
.subckt spiral_oct LB GND
C0 LB GND thirtyf
.ends
