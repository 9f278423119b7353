v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 0 -20 0 {lab=IREF}
N 20 -80 20 -30 {lab=IREF}
N 20 30 20 80 {lab=VSS}
N 20 0 120 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF
l=1.0u
w=2.0u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 0 0 0 {name=l_MREF_g lab=IREF}
C {lab_pin.sym} 20 -80 2 0 {name=l_MREF_d lab=IREF}
C {lab_pin.sym} 20 80 0 1 {name=l_MREF_s lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l_MREF_b lab=VSS}
N 240 0 280 0 {lab=IREF}
N 320 -80 320 -30 {lab=OUT0}
N 320 30 320 80 {lab=VSS}
N 320 0 420 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MOUT0
l=1.0u
w=2.0u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 0 {name=l_MOUT0_g lab=IREF}
C {lab_pin.sym} 320 -80 2 0 {name=l_MOUT0_d lab=OUT0}
C {lab_pin.sym} 320 80 0 1 {name=l_MOUT0_s lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l_MOUT0_b lab=VSS}
N 540 0 580 0 {lab=IREF}
N 620 -80 620 -30 {lab=OUT1}
N 620 30 620 80 {lab=VSS}
N 620 0 720 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MOUT1
l=1.0u
w=2.0u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 0 0 0 {name=l_MOUT1_g lab=IREF}
C {lab_pin.sym} 620 -80 2 0 {name=l_MOUT1_d lab=OUT1}
C {lab_pin.sym} 620 80 0 1 {name=l_MOUT1_s lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l_MOUT1_b lab=VSS}
N 840 0 880 0 {lab=IREF}
N 920 -80 920 -30 {lab=OUT2}
N 920 30 920 80 {lab=VSS}
N 920 0 1020 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MOUT2
l=1.0u
w=2.0u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 0 0 0 {name=l_MOUT2_g lab=IREF}
C {lab_pin.sym} 920 -80 2 0 {name=l_MOUT2_d lab=OUT2}
C {lab_pin.sym} 920 80 0 1 {name=l_MOUT2_s lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l_MOUT2_b lab=VSS}
N 1140 0 1180 0 {lab=IREF}
N 1220 -80 1220 -30 {lab=OUT3}
N 1220 30 1220 80 {lab=VSS}
N 1220 0 1320 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MOUT3
l=1.0u
w=2.0u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 0 0 0 {name=l_MOUT3_g lab=IREF}
C {lab_pin.sym} 1220 -80 2 0 {name=l_MOUT3_d lab=OUT3}
C {lab_pin.sym} 1220 80 0 1 {name=l_MOUT3_s lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l_MOUT3_b lab=VSS}
N 1440 0 1480 0 {lab=VSS}
N 1520 -80 1520 -30 {lab=VSS}
N 1520 30 1520 80 {lab=VSS}
N 1520 0 1620 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MDUMMY
l=1.0u
w=2.0u
ng=1
m=28
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 0 0 0 {name=l_MDUMMY_g lab=VSS}
C {lab_pin.sym} 1520 -80 2 0 {name=l_MDUMMY_d lab=VSS}
C {lab_pin.sym} 1520 80 0 1 {name=l_MDUMMY_s lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l_MDUMMY_b lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {opin.sym} 1720 -60 0 0 {name=p2 lab=OUT0 sim_pinnumber=2}
C {opin.sym} 1720 -20 0 0 {name=p3 lab=OUT1 sim_pinnumber=3}
C {opin.sym} 1720 20 0 0 {name=p4 lab=OUT2 sim_pinnumber=4}
C {opin.sym} 1720 60 0 0 {name=p5 lab=OUT3 sim_pinnumber=5}
C {iopin.sym} -200 40 0 1 {name=p6 lab=VSS sim_pinnumber=6}
