set parameters {turns 2.5 width 10.0 space 3.0 radius 100.0 feed 20.0}
spiral::cell $::cell $parameters $::build/gds/$::cell.spiral
