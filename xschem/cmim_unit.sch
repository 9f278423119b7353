v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -60 200 -30 {lab=TOP}
N 200 -60 320 -60 {lab=TOP}
N 200 30 200 60 {lab=BOTTOM}
N 200 60 320 60 {lab=BOTTOM}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X
}
C {iopin.sym} 320 -60 0 0 {name=p1 lab=TOP sim_pinnumber=1}
C {iopin.sym} 320 60 0 0 {name=p2 lab=BOTTOM sim_pinnumber=2}
