set nets {
    A {s S d DA g GA}
    B {s S d DB g GB}
}
set array [pair_id n 1.0 0.5 4 $nets VSS $::place_file $::cell]
tile::label_straps $array {GA GB DA DB S VSS}
