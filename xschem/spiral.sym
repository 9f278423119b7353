v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=inductor
format="@spiceprefix@name @pinlist inductor2 w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1
spiceprefix=X
w=10u
s=3u
d=100u
nr_r=2"
}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 0 -20 -10 -20 {}
L 4 -10 -20 -20 -10 {}
L 4 -20 -10 -20 10 {}
L 4 -20 10 -10 20 {}
L 4 -10 20 10 20 {}
L 4 10 20 20 10 {}
L 4 20 10 20 -10 {}
L 4 20 -10 10 -20 {}
L 4 10 -20 5 -20 {}
L 4 5 -20 -5 -10 {}
L 4 -5 -10 -5 5 {}
L 4 -5 5 0 10 {}
L 4 0 10 0 20 {}
L 4 20 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=LA dir=inout sim_pinnumber=1}
B 5 -2.5 37.5 2.5 42.5 {name=LB dir=inout sim_pinnumber=2}
B 5 37.5 -2.5 42.5 2.5 {name=SUB dir=inout sim_pinnumber=3}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {w=@w s=@s} 25 15 0 0 0.15 0.15 {}
T {d=@d nr_r=@nr_r} 25 25 0 0 0.15 0.15 {}
