* The cells of bench tune
.subckt other A B
XQX A B 0 0 npn13G2 Nx=1
.ends
* vco_core
.subckt vco_core VCC GND TAIL FOLP FOLN OUTP OUTN
*.PININFO VCC:B GND:B TAIL:B FOLP:B FOLN:B OUTP:B OUTN:B
XLP TP CT GND inductor2 w=9.998u s=2.998u d=88.832u nr_r=2
XQP TP EP TAIL GND npn13G2 Nx=8
XQN TN EN TAIL GND npn13G2 Nx=8
XMCT CT CT VCC VCC sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XQT1 CT CT
+ CT1 GND npn13G2 Nx=8
XRBT BT GND GND rppd w=3.0e-6 l=3.0e-6 m=1 b=0
.ends
