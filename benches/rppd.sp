rppd_unit resistance against the sheet and end terms
.param w_um=0.5 l_um=5 i_test=10e-6
.param r_sheet=260 dw_um=0.006 r_end_ohm_um=35

XDUT p 0 0 rppd_unit
ITEST 0 p dc {i_test}

.dc ITEST 0 {2 * i_test} {i_test}
.meas dc rppd_v find v(p) at={i_test}
.meas dc rppd_r_ohm param='rppd_v / i_test'
.meas dc rppd_hand_ohm param='r_sheet * l_um / (w_um + dw_um) + 2 * r_end_ohm_um / w_um'
.meas dc rppd_ratio param='rppd_r_ohm / rppd_hand_ohm'

.control
set num_threads=1
.endc
