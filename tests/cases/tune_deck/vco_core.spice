** a small vco_core with its pins in another order
.subckt vco_core OUTN OUTP FOLN FOLP TAIL GND VCC
*.PININFO OUTN:B OUTP:B FOLN:B FOLP:B TAIL:B GND:B VCC:B
XLP TP CT GND inductor2 w=9.998u s=2.998u d=88.832u nr_r=2
XLN TN CT GND inductor2 w=9.998u s=2.998u d=88.832u nr_r=2
XQP TP EP TAIL GND npn13G2 Nx=8
XQN TN EN TAIL GND npn13G2 Nx=8
XQD CT CT GND GND npn13G2 Nx=1
XMN A B
+ TAIL GND sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP CT CT VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 VCC A GND rppd w=1u l=1u m=1 b=0
C1 B GND 1p
.ends
