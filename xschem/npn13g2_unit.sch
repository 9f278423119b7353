v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -60 220 -30 {lab=C}
N 220 -60 320 -60 {lab=C}
N 80 0 180 0 {lab=B}
N 220 30 220 60 {lab=E}
N 220 60 320 60 {lab=E}
N 220 0 320 0 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {iopin.sym} 320 -60 0 0 {name=p1 lab=C sim_pinnumber=1}
C {ipin.sym} 80 0 0 0 {name=p2 lab=B sim_pinnumber=2}
C {iopin.sym} 320 60 0 0 {name=p3 lab=E sim_pinnumber=3}
C {iopin.sym} 320 0 0 0 {name=p4 lab=SUB sim_pinnumber=4}
