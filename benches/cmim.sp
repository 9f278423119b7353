cmim_unit capacitance against the area and perimeter terms
.param w_um=10 l_um=10 f_hz=1e9
.param c_area_ff_um2=1.5 c_perimeter_ff_um=0.04

XDUT top 0 cmim_unit
VTOP top 0 dc 0 ac 1

* the top plate's current into 1 F reads as minus its capacitance in F
FSENSE 0 sense VTOP 1
CSENSE sense 0 1
RSENSE sense 0 1e12

.ac lin 3 {f_hz / 2} {f_hz * 3 / 2}
.meas ac cmim_sense find v(sense) at={f_hz}
.meas ac cmim_c_ff param='-cmim_sense * 1e15'
.meas ac cmim_hand_ff param='c_area_ff_um2 * w_um * l_um + c_perimeter_ff_um * 2 * (w_um + l_um)'
.meas ac cmim_ratio param='cmim_c_ff / cmim_hand_ff'

.control
set num_threads=1
.endc
