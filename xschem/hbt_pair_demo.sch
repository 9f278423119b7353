v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=CA}
N -60 0 -20 0 {lab=BA}
N 20 30 20 80 {lab=E}
N 20 0 60 0 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 -80 2 0 {name=l_QA_c lab=CA}
C {lab_pin.sym} -60 0 0 0 {name=l_QA_b lab=BA}
C {lab_pin.sym} 20 80 0 1 {name=l_QA_e lab=E}
C {lab_pin.sym} 60 0 0 1 {name=l_QA_s lab=SUB}
N 220 -80 220 -30 {lab=CB}
N 140 0 180 0 {lab=BB}
N 220 30 220 80 {lab=E}
N 220 0 260 0 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 220 -80 2 0 {name=l_QB_c lab=CB}
C {lab_pin.sym} 140 0 0 0 {name=l_QB_b lab=BB}
C {lab_pin.sym} 220 80 0 1 {name=l_QB_e lab=E}
C {lab_pin.sym} 260 0 0 1 {name=l_QB_s lab=SUB}
N 420 -80 420 -30 {lab=SUB}
N 340 0 380 0 {lab=SUB}
N 420 30 420 80 {lab=SUB}
N 420 0 460 0 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -80 2 0 {name=l_QD1_c lab=SUB}
C {lab_pin.sym} 340 0 0 0 {name=l_QD1_b lab=SUB}
C {lab_pin.sym} 420 80 0 1 {name=l_QD1_e lab=SUB}
C {lab_pin.sym} 460 0 0 1 {name=l_QD1_s lab=SUB}
N 620 -80 620 -30 {lab=SUB}
N 540 0 580 0 {lab=SUB}
N 620 30 620 80 {lab=SUB}
N 620 0 660 0 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -80 2 0 {name=l_QD2_c lab=SUB}
C {lab_pin.sym} 540 0 0 0 {name=l_QD2_b lab=SUB}
C {lab_pin.sym} 620 80 0 1 {name=l_QD2_e lab=SUB}
C {lab_pin.sym} 660 0 0 1 {name=l_QD2_s lab=SUB}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=CA sim_pinnumber=1}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=CB sim_pinnumber=2}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=BA sim_pinnumber=3}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=BB sim_pinnumber=4}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=E sim_pinnumber=5}
C {iopin.sym} -200 -10 0 0 {name=p6 lab=SUB sim_pinnumber=6}
