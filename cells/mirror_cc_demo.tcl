set counts {ref 2 out0 2 out1 4 out2 8 out3 16}
set outputs {IREF OUT0 OUT1 OUT2 OUT3}
set array [mirror_cc n 2.0 1.0 $counts 4 $outputs VSS $::place_file $::cell]
tile::label_straps $array {IREF OUT0 OUT1 OUT2 OUT3 VSS}
