v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 30 220 60 {lab=D}
N 220 60 320 60 {lab=D}
N 80 0 180 0 {lab=G}
N 220 -60 220 -30 {lab=S}
N 220 -60 320 -60 {lab=S}
N 220 0 320 0 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} 320 60 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} 80 0 0 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} 320 -60 0 0 {name=p3 lab=S sim_pinnumber=3}
C {iopin.sym} 320 0 0 0 {name=p4 lab=B sim_pinnumber=4}
