v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -60 200 -30 {lab=P}
N 200 -60 320 -60 {lab=P}
N 200 30 200 60 {lab=M}
N 200 60 320 60 {lab=M}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
w=0.5e-6
l=5.0e-6
model=rppd
body=B
spiceprefix=X
b=0
m=1
}
C {iopin.sym} 320 -60 0 0 {name=p1 lab=P sim_pinnumber=1}
C {iopin.sym} 320 60 0 0 {name=p2 lab=M sim_pinnumber=2}
C {iopin.sym} 320 120 0 0 {name=p3 lab=B sim_pinnumber=3}
