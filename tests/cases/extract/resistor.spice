* an element other than a capacitor
.subckt spiral_oct LB GND
C0 LB GND 30.8481f
R0 LB GND 1k
.ends
