* two capacitors to GND, in the order GND first
.subckt spiral_oct LA GND
C0 GND LA 10f
C1 LA GND 0.02p
.ends
