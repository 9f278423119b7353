spiral::cell $::cell [dict get $spiral::cells $::cell] $::build/gds/$::cell.spiral
