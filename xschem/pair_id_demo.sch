v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 0 -20 0 {lab=GA}
N 20 -80 20 -30 {lab=DA}
N 20 30 20 80 {lab=S}
N 20 0 120 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA
l=0.5u
w=1.0u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 0 0 0 {name=l_MA_g lab=GA}
C {lab_pin.sym} 20 -80 2 0 {name=l_MA_d lab=DA}
C {lab_pin.sym} 20 80 0 1 {name=l_MA_s lab=S}
C {lab_pin.sym} 120 0 0 1 {name=l_MA_b lab=VSS}
N 240 0 280 0 {lab=GB}
N 320 -80 320 -30 {lab=DB}
N 320 30 320 80 {lab=S}
N 320 0 420 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB
l=0.5u
w=1.0u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 0 {name=l_MB_g lab=GB}
C {lab_pin.sym} 320 -80 2 0 {name=l_MB_d lab=DB}
C {lab_pin.sym} 320 80 0 1 {name=l_MB_s lab=S}
C {lab_pin.sym} 420 0 0 1 {name=l_MB_b lab=VSS}
N 540 0 580 0 {lab=VSS}
N 620 -80 620 -30 {lab=VSS}
N 620 30 620 80 {lab=VSS}
N 620 0 720 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MDUMMY
l=0.5u
w=1.0u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 0 0 0 {name=l_MDUMMY_g lab=VSS}
C {lab_pin.sym} 620 -80 2 0 {name=l_MDUMMY_d lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l_MDUMMY_s lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l_MDUMMY_b lab=VSS}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=GA sim_pinnumber=1}
C {ipin.sym} -200 20 0 0 {name=p2 lab=GB sim_pinnumber=2}
C {opin.sym} 820 -60 0 0 {name=p3 lab=DA sim_pinnumber=3}
C {opin.sym} 820 -20 0 0 {name=p4 lab=DB sim_pinnumber=4}
C {iopin.sym} 820 20 0 0 {name=p5 lab=S sim_pinnumber=5}
C {iopin.sym} 820 60 0 0 {name=p6 lab=VSS sim_pinnumber=6}
