v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -80 200 -40 {lab=LA}
N 200 -80 320 -80 {lab=LA}
N 200 40 200 80 {lab=LB}
N 200 80 320 80 {lab=LB}
N 240 0 320 0 {lab=GND}
C {spiral.sym} 200 0 0 0 {name=L1
spiceprefix=X
w=19.997u
s=3.0u
d=197.446u
nr_r=1
}
C {iopin.sym} 320 -80 0 0 {name=p1 lab=LA sim_pinnumber=1}
C {iopin.sym} 320 80 0 0 {name=p2 lab=LB sim_pinnumber=2}
C {iopin.sym} 320 0 0 0 {name=p3 lab=GND sim_pinnumber=3}
