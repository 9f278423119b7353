* a capacitor from the winding to a net other than GND
.subckt spiral_oct LB GND
C0 LB GND 30.8481f
C1 LB VCC 1.0f
.ends
