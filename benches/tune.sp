vco_core tune: frequency, swing, supply current and device stress at every code

* the DAC's three outputs are ideal sinks until tune_dac exists
.param iu=66.7u n0=7 nt=41 code=0
.param v0={vdd} kick=1m kick_at=0.1n kick_width=100p

Vcc vcc 0 dc {vdd} pwl(0 {v0} 1n {vdd})
Xdut vcc 0 tail folp foln outp outn vco_core
It tail 0 {(nt - 2 * code) * iu}
Ip folp 0 {(n0 + code) * iu}
In foln 0 {(n0 + code) * iu}

* 50 ohm loads to VCC, with current probes
Vlp vcc lp 0
Rlp lp outp 50
Vln vcc ln 0
Rln ln outn 50

* charge across the tank: about 100 fC for the code runs, 1 fC for start-up
Ik xdut.tp xdut.tn pulse(0 {kick} {kick_at} 1p 1p {kick_width} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* settled window of each code: 6 to 9 ns, written at 0.5 ps
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  tran 0.5p 9n 6n
  meas tran icc avg i(vcc)
  let icc_ma = -icc * 1e3

  * every npn13G2 of vco_core: collector, base, emitter; max(a, b) is
  * written out because ngspice has no scalar max
  let vce_v = -10
  let vbc_v = -10
  let vbe_rev_v = -10
  let w_qp = v(xdut.tp) - v(tail)
  meas tran vce_qp max w_qp
  let w_qp = v(xdut.ep) - v(xdut.tp)
  meas tran vbc_qp max w_qp
  let w_qp = v(tail) - v(xdut.ep)
  meas tran veb_qp max w_qp
  echo "tune_device code $c dev qp vce_v $&vce_qp vbc_v $&vbc_qp vbe_rev_v $&veb_qp"
  let vce_v = (vce_v + vce_qp + abs(vce_v - vce_qp)) / 2
  let vbc_v = (vbc_v + vbc_qp + abs(vbc_v - vbc_qp)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_qp + abs(vbe_rev_v - veb_qp)) / 2
  let w_qn = v(xdut.tn) - v(tail)
  meas tran vce_qn max w_qn
  let w_qn = v(xdut.en) - v(xdut.tn)
  meas tran vbc_qn max w_qn
  let w_qn = v(tail) - v(xdut.en)
  meas tran veb_qn max w_qn
  echo "tune_device code $c dev qn vce_v $&vce_qn vbc_v $&vbc_qn vbe_rev_v $&veb_qn"
  let vce_v = (vce_v + vce_qn + abs(vce_v - vce_qn)) / 2
  let vbc_v = (vbc_v + vbc_qn + abs(vbc_v - vbc_qn)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_qn + abs(vbe_rev_v - veb_qn)) / 2
  let w_fp = v(vcc) - v(xdut.ep)
  meas tran vce_fp max w_fp
  let w_fp = v(xdut.bp) - v(vcc)
  meas tran vbc_fp max w_fp
  let w_fp = v(xdut.ep) - v(xdut.bp)
  meas tran veb_fp max w_fp
  echo "tune_device code $c dev fp vce_v $&vce_fp vbc_v $&vbc_fp vbe_rev_v $&veb_fp"
  let vce_v = (vce_v + vce_fp + abs(vce_v - vce_fp)) / 2
  let vbc_v = (vbc_v + vbc_fp + abs(vbc_v - vbc_fp)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_fp + abs(vbe_rev_v - veb_fp)) / 2
  let w_fn = v(vcc) - v(xdut.en)
  meas tran vce_fn max w_fn
  let w_fn = v(xdut.bn) - v(vcc)
  meas tran vbc_fn max w_fn
  let w_fn = v(xdut.en) - v(xdut.bn)
  meas tran veb_fn max w_fn
  echo "tune_device code $c dev fn vce_v $&vce_fn vbc_v $&vbc_fn vbe_rev_v $&veb_fn"
  let vce_v = (vce_v + vce_fn + abs(vce_v - vce_fn)) / 2
  let vbc_v = (vbc_v + vbc_fn + abs(vbc_v - vbc_fn)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_fn + abs(vbe_rev_v - veb_fn)) / 2
  let w_kp = v(xdut.ep) - v(folp)
  meas tran vce_kp max w_kp
  let w_kp = v(xdut.vk) - v(xdut.ep)
  meas tran vbc_kp max w_kp
  let w_kp = v(folp) - v(xdut.vk)
  meas tran veb_kp max w_kp
  echo "tune_device code $c dev kp vce_v $&vce_kp vbc_v $&vbc_kp vbe_rev_v $&veb_kp"
  let vce_v = (vce_v + vce_kp + abs(vce_v - vce_kp)) / 2
  let vbc_v = (vbc_v + vbc_kp + abs(vbc_v - vbc_kp)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_kp + abs(vbe_rev_v - veb_kp)) / 2
  let w_kn = v(xdut.en) - v(foln)
  meas tran vce_kn max w_kn
  let w_kn = v(xdut.vk) - v(xdut.en)
  meas tran vbc_kn max w_kn
  let w_kn = v(foln) - v(xdut.vk)
  meas tran veb_kn max w_kn
  echo "tune_device code $c dev kn vce_v $&vce_kn vbc_v $&vbc_kn vbe_rev_v $&veb_kn"
  let vce_v = (vce_v + vce_kn + abs(vce_v - vce_kn)) / 2
  let vbc_v = (vbc_v + vbc_kn + abs(vbc_v - vbc_kn)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_kn + abs(vbe_rev_v - veb_kn)) / 2
  let w_dp = v(xdut.xp) - v(xdut.bt)
  meas tran vce_dp max w_dp
  let w_dp = v(xdut.ep) - v(xdut.xp)
  meas tran vbc_dp max w_dp
  let w_dp = v(xdut.bt) - v(xdut.ep)
  meas tran veb_dp max w_dp
  echo "tune_device code $c dev dp vce_v $&vce_dp vbc_v $&vbc_dp vbe_rev_v $&veb_dp"
  let vce_v = (vce_v + vce_dp + abs(vce_v - vce_dp)) / 2
  let vbc_v = (vbc_v + vbc_dp + abs(vbc_v - vbc_dp)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_dp + abs(vbe_rev_v - veb_dp)) / 2
  let w_dn = v(xdut.xn) - v(xdut.bt)
  meas tran vce_dn max w_dn
  let w_dn = v(xdut.en) - v(xdut.xn)
  meas tran vbc_dn max w_dn
  let w_dn = v(xdut.bt) - v(xdut.en)
  meas tran veb_dn max w_dn
  echo "tune_device code $c dev dn vce_v $&vce_dn vbc_v $&vbc_dn vbe_rev_v $&veb_dn"
  let vce_v = (vce_v + vce_dn + abs(vce_v - vce_dn)) / 2
  let vbc_v = (vbc_v + vbc_dn + abs(vbc_v - vbc_dn)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_dn + abs(vbe_rev_v - veb_dn)) / 2
  let w_op = v(outp) - v(xdut.xp)
  meas tran vce_op max w_op
  let w_op = v(xdut.vo) - v(outp)
  meas tran vbc_op max w_op
  let w_op = v(xdut.xp) - v(xdut.vo)
  meas tran veb_op max w_op
  echo "tune_device code $c dev op vce_v $&vce_op vbc_v $&vbc_op vbe_rev_v $&veb_op"
  let vce_v = (vce_v + vce_op + abs(vce_v - vce_op)) / 2
  let vbc_v = (vbc_v + vbc_op + abs(vbc_v - vbc_op)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_op + abs(vbe_rev_v - veb_op)) / 2
  let w_on = v(outn) - v(xdut.xn)
  meas tran vce_on max w_on
  let w_on = v(xdut.vo) - v(outn)
  meas tran vbc_on max w_on
  let w_on = v(xdut.xn) - v(xdut.vo)
  meas tran veb_on max w_on
  echo "tune_device code $c dev on vce_v $&vce_on vbc_v $&vbc_on vbe_rev_v $&veb_on"
  let vce_v = (vce_v + vce_on + abs(vce_v - vce_on)) / 2
  let vbc_v = (vbc_v + vbc_on + abs(vbc_v - vbc_on)) / 2
  let vbe_rev_v = (vbe_rev_v + veb_on + abs(vbe_rev_v - veb_on)) / 2

  * every sg13_lv device: the common-node PMOS, and the DAC's drains at
  * its three outputs, whose sources sit near ground
  let w_mct = abs(v(vcc) - v(xdut.ct))
  meas tran lv_mct max w_mct
  meas tran lv_tail max v(tail)
  meas tran lv_folp max v(folp)
  meas tran lv_foln max v(foln)
  meas tran low_tail min v(tail)
  meas tran low_fol min v(folp)
  echo "tune_node code $c tail_min_v $&low_tail fol_min_v $&low_fol"

  let lv_v = (lv_mct + lv_tail + abs(lv_mct - lv_tail)) / 2
  let lv_v = (lv_v + lv_folp + abs(lv_v - lv_folp)) / 2
  let lv_v = (lv_v + lv_foln + abs(lv_v - lv_foln)) / 2
  echo "tune_code $c icc_ma $&icc_ma vce_v $&vce_v vbc_v $&vbc_v vbe_rev_v $&vbe_rev_v lv_v $&lv_v"

  let vdiff = v(xdut.tp) - v(xdut.tn)
  let ioutp = i(vlp)
  let ioutn = i(vln)
  linearize vdiff ioutp ioutn
  wrdata tune_code_{$c}.txt vdiff ioutp ioutn
end

* start-up from a supply ramp and a 1 fC kick at 1 ns
alterparam v0 = 0
alterparam kick = 0.1m
alterparam kick_at = 1n
alterparam kick_width = 10p
foreach c 0 15
  alterparam code = $c
  reset
  tran 1p 25n uic

  * the peak Vce of every npn13G2 while the supply comes up, which the
  * rows do not judge
  let vce_v = -10
  let w_qp = v(xdut.tp) - v(tail)
  meas tran up_qp max w_qp
  let vce_v = (vce_v + up_qp + abs(vce_v - up_qp)) / 2
  let w_qn = v(xdut.tn) - v(tail)
  meas tran up_qn max w_qn
  let vce_v = (vce_v + up_qn + abs(vce_v - up_qn)) / 2
  let w_fp = v(vcc) - v(xdut.ep)
  meas tran up_fp max w_fp
  let vce_v = (vce_v + up_fp + abs(vce_v - up_fp)) / 2
  let w_fn = v(vcc) - v(xdut.en)
  meas tran up_fn max w_fn
  let vce_v = (vce_v + up_fn + abs(vce_v - up_fn)) / 2
  let w_kp = v(xdut.ep) - v(folp)
  meas tran up_kp max w_kp
  let vce_v = (vce_v + up_kp + abs(vce_v - up_kp)) / 2
  let w_kn = v(xdut.en) - v(foln)
  meas tran up_kn max w_kn
  let vce_v = (vce_v + up_kn + abs(vce_v - up_kn)) / 2
  let w_dp = v(xdut.xp) - v(xdut.bt)
  meas tran up_dp max w_dp
  let vce_v = (vce_v + up_dp + abs(vce_v - up_dp)) / 2
  let w_dn = v(xdut.xn) - v(xdut.bt)
  meas tran up_dn max w_dn
  let vce_v = (vce_v + up_dn + abs(vce_v - up_dn)) / 2
  let w_op = v(outp) - v(xdut.xp)
  meas tran up_op max w_op
  let vce_v = (vce_v + up_op + abs(vce_v - up_op)) / 2
  let w_on = v(outn) - v(xdut.xn)
  meas tran up_on max w_on
  let vce_v = (vce_v + up_on + abs(vce_v - up_on)) / 2
  meas tran low_tail min v(tail)
  echo "tune_startup code $c vce_v $&vce_v tail_min_v $&low_tail"
  let vdiff = v(xdut.tp) - v(xdut.tn)
  linearize vdiff
  wrdata tune_start_{$c}.txt vdiff
end
.endc
.end
