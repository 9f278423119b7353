* the capacitor with no subcircuit around it
C0 LB GND 30.8481f
