kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "f_code8"
figure = "tune.f_code8_ghz"
min = 9.5
max = 10.5
unit = "GHz"
cell = "vco"
about = "oscillation frequency at code 8"
