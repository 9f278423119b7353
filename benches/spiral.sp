spiral_oct as extracted against the model of its drawn sizes, at 10 GHz

* LB grounded: inductance
Xdut la 0 0 spiral_oct
Xref lr 0 0 inductor2 w=9.998u s=2.998u d=88.832u nr_r=2
vdut la 0 dc 0 ac 1
vref lr 0 dc 0 ac 1

* both ends driven together: capacitance to GND
Xdutc ca ca 0 spiral_oct
Xrefc cr cr 0 inductor2 w=9.998u s=2.998u d=88.832u nr_r=2
vdutc ca 0 dc 0 ac 1
vrefc cr 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 10e9 10e9
let w = 2 * pi * 10e9
let zdut = -1 / i(vdut)
let zref = -1 / i(vref)
let ls_nh = imag(zdut) / w * 1e9
let q = imag(zdut) / real(zdut)
let l_ratio = imag(zdut) / imag(zref)
let c_ff = -imag(i(vdutc)) / w * 1e15
let c_ratio = imag(i(vdutc)) / imag(i(vrefc))
echo "ls_nh = $&ls_nh"
echo "q = $&q"
echo "c_ff = $&c_ff"
echo "l_ratio = $&l_ratio"
echo "c_ratio = $&c_ratio"
.endc
.end
