tune_dac noise: output current noise and frequency noise of the bias at codes 0, 8 and 15, compliance at every code

.param code=0 n0=7 nt=41 kt=-313e9 kf=790e9
.param iref=100u iu={2 * iref / 3}
.param leaf_w=5.6u leaf_l=0.72u degen_w=1u degen_l=28u
.param switch_w=16u switch_l=0.13u
.param filter_w=0.5u filter_l=48u filter_bends=119 filter_side=80u
.param vbias=0.95 vbase=1.65 vtail=0.7 vcollector=1.6

* leaf and unit
.subckt dac_leaf d g vss
XM1 d g s vss sg13_lv_nmos w={leaf_w} l={leaf_l} ng=1 m=1
XR1 s vss vss rppd w={degen_w} l={degen_l} m=1 b=0
.ends

.subckt dac_unit d g vss
X1 d g vss dac_leaf
X2 d g vss dac_leaf
.ends

* reference: three leaves under a cascode like the steering pair's, so
* that its leaves sit at the units' drain voltage
.subckt dac_reference in bias vss
XM1 in bias d vss sg13_lv_nmos w={1.5 * switch_w} l={switch_l} ng=3 m=1
X1 d in vss dac_leaf
X2 d in vss dac_leaf
X3 d in vss dac_leaf
.ends

.subckt dac_filter in out vss
XR1 in out vss rppd w={filter_w} l={filter_l} m=1 b={filter_bends}
XC1 out vss cap_cmim w={filter_side} l={filter_side} m=1
.ends

* steering pair, sized by the units it carries
.subckt dac_steer fol tail code bias d vss units=1
XM1 fol code d vss sg13_lv_nmos w={units * switch_w} l={switch_l} ng={units} m=1
XM2 tail bias d vss sg13_lv_nmos w={units * switch_w} l={switch_l} ng={units} m=1
.ends

.subckt dac_cascode c e b sub
XQ1 c b e sub npn13G2 Nx=2
.ends

* reference and gate line
Iref 0 gref {iref}
Xref gref bias 0 dac_reference
Xfilter gref gline 0 dac_filter

* code pins, bias and the cascode base
Vbit0 b0 0 {1.2 * (floor(code) - 2 * floor(code / 2))}
Vbit1 b1 0 {1.2 * (floor(code / 2) - 2 * floor(code / 4))}
Vbit2 b2 0 {1.2 * (floor(code / 4) - 2 * floor(code / 8))}
Vbit3 b3 0 {1.2 * (floor(code / 8) - 2 * floor(code / 16))}
Vbias bias 0 {vbias}
Vbase base 0 {vbase}

* offsets: the tail's pair has its code gate low, the followers' pairs
* take the bias on the code gate and ground on the tail gate
Xu_t1 dt gline 0 dac_unit
Xu_t2 dt gline 0 dac_unit
Xu_t3 dt gline 0 dac_unit
Xu_t4 dt gline 0 dac_unit
Xu_t5 dt gline 0 dac_unit
Xu_t6 dt gline 0 dac_unit
Xu_t7 dt gline 0 dac_unit
Xu_t8 dt gline 0 dac_unit
Xu_t9 dt gline 0 dac_unit
Xu_t10 dt gline 0 dac_unit
Xu_t11 dt gline 0 dac_unit
Xs_t folp tail 0 bias dt 0 dac_steer units=11

Xu_p1 dp gline 0 dac_unit
Xu_p2 dp gline 0 dac_unit
Xu_p3 dp gline 0 dac_unit
Xu_p4 dp gline 0 dac_unit
Xu_p5 dp gline 0 dac_unit
Xu_p6 dp gline 0 dac_unit
Xu_p7 dp gline 0 dac_unit
Xs_p folp tail bias 0 dp 0 dac_steer units=7

Xu_n1 dn gline 0 dac_unit
Xu_n2 dn gline 0 dac_unit
Xu_n3 dn gline 0 dac_unit
Xu_n4 dn gline 0 dac_unit
Xu_n5 dn gline 0 dac_unit
Xu_n6 dn gline 0 dac_unit
Xu_n7 dn gline 0 dac_unit
Xs_n foln tail bias 0 dn 0 dac_steer units=7

* bit 0
Xu_0p1 d0p gline 0 dac_unit
Xs_0p folp tail b0 bias d0p 0 dac_steer units=1
Xu_0n1 d0n gline 0 dac_unit
Xs_0n foln tail b0 bias d0n 0 dac_steer units=1

* bit 1
Xu_1p1 d1p gline 0 dac_unit
Xu_1p2 d1p gline 0 dac_unit
Xs_1p folp tail b1 bias d1p 0 dac_steer units=2
Xu_1n1 d1n gline 0 dac_unit
Xu_1n2 d1n gline 0 dac_unit
Xs_1n foln tail b1 bias d1n 0 dac_steer units=2

* bit 2
Xu_2p1 d2p gline 0 dac_unit
Xu_2p2 d2p gline 0 dac_unit
Xu_2p3 d2p gline 0 dac_unit
Xu_2p4 d2p gline 0 dac_unit
Xs_2p folp tail b2 bias d2p 0 dac_steer units=4
Xu_2n1 d2n gline 0 dac_unit
Xu_2n2 d2n gline 0 dac_unit
Xu_2n3 d2n gline 0 dac_unit
Xu_2n4 d2n gline 0 dac_unit
Xs_2n foln tail b2 bias d2n 0 dac_steer units=4

* bit 3
Xu_3p1 d3p gline 0 dac_unit
Xu_3p2 d3p gline 0 dac_unit
Xu_3p3 d3p gline 0 dac_unit
Xu_3p4 d3p gline 0 dac_unit
Xu_3p5 d3p gline 0 dac_unit
Xu_3p6 d3p gline 0 dac_unit
Xu_3p7 d3p gline 0 dac_unit
Xu_3p8 d3p gline 0 dac_unit
Xs_3p folp tail b3 bias d3p 0 dac_steer units=8
Xu_3n1 d3n gline 0 dac_unit
Xu_3n2 d3n gline 0 dac_unit
Xu_3n3 d3n gline 0 dac_unit
Xu_3n4 d3n gline 0 dac_unit
Xu_3n5 d3n gline 0 dac_unit
Xu_3n6 d3n gline 0 dac_unit
Xu_3n7 d3n gline 0 dac_unit
Xu_3n8 d3n gline 0 dac_unit
Xs_3n foln tail b3 bias d3n 0 dac_steer units=8

* cascodes and the oscillator's side, with probes of the sunk currents
Xcas_p colp folp base 0 dac_cascode
Xcas_n coln foln base 0 dac_cascode
Vcollector collector 0 {vcollector}
Vprobe_p collector colp 0
Vprobe_n collector coln 0
Vtail tail_source 0 {vtail}
Vprobe_t tail_source tail 0

* noise input: no current at the operating point
Iinject 0 gline 0 ac 1

* the sum in Hz, each output alone in A, and the parameters that the
* control block reads
Bsum fm 0 v = kt * i(Vprobe_t) + kf * (i(Vprobe_p) + i(Vprobe_n))
Btail itail 0 v = i(Vprobe_t)
Bfolp ifolp 0 v = i(Vprobe_p)
Bfoln ifoln 0 v = i(Vprobe_n)
Bexpect_tail expect_tail 0 v = (nt - 2 * code) * iu
Bexpect_fol expect_fol 0 v = (n0 + code) * iu
Bkt kt_value 0 v = kt
Bkf kf_value 0 v = kf

* without these the first solve meets a NaN in the HBTs' self-heating and
* falls back on gmin stepping
.nodeset v(folp)=0.8 v(foln)=0.8 v(gref)=0.7 v(gline)=0.7

.control
set num_threads=1

* the study's figures at codes 0, 8 and 15, which the compliance of every
* code alone runs without
set study = yes

* every code's currents against their units, so that a bit drawn with
* the wrong pin or unit count shows, and every code's compliance
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  op
  let units_tail = i(vprobe_t) / v(expect_tail)
  let units_folp = i(vprobe_p) / v(expect_fol)
  let units_foln = i(vprobe_n) / v(expect_fol)
  echo "dac_units code $k tail_ratio $&units_tail folp_ratio $&units_folp foln_ratio $&units_foln"
  set study_code = no
  if $study eq yes
    if $k eq 0 or $k eq 8 or $k eq 15
      set study_code = yes
    end
  end

  * followers with the tail at the low point of the swing
  if $study_code eq yes
    let follower_nominal = i(vprobe_p) + i(vprobe_n)
    set follower_nominal = "$&follower_nominal"
    alter vtail dc = 0.55
    op
    let follower_shift_pct = ((i(vprobe_p) + i(vprobe_n)) / $follower_nominal - 1) * 100
    set follower_shift_pct = "$&follower_shift_pct"
    alter vtail dc = 0.7
  end

  * compliance: the tail swept down, then the follower drains by the base;
  * an output's point is where it first strays 1 % from its current at the
  * top of the sweep. meas when does not see a crossing in the sweep's
  * first step, where the tail's lies at ff and 125 degC, so the loop
  * below finds it
  foreach out tail folp foln
    if $out eq tail
      dc vtail 0.7 0.3 -0.005
      let current = i(vprobe_t)
    end
    if $out eq folp
      dc vbase 1.65 1.1 -0.005
      let current = i(vprobe_p)
    end
    if $out eq foln
      let current = i(vprobe_n)
    end
    let drain = v($out)
    let {$out}_error = (current / current[0] - 1) * 100
    let error = {$out}_error
    let index = 1
    let last = length(error)
    let found = 0
    while index < last
      if abs(error[index]) >= 1
        let found = 1
        break
      end
      let index = index + 1
    end
    if found
      let level = error[index] / abs(error[index])
      let point = drain[index - 1] + (drain[index] - drain[index - 1]) * (level - error[index - 1]) / (error[index] - error[index - 1])
      set {$out}_1pct_v = "$&point"
    else
      set {$out}_1pct_v = none
    end

    * errors at fixed drain voltages
    if $study_code eq yes
      if $out eq tail
        meas dc error_at find tail_error at=0.5
        set tail_error_0v5_pct = "$&error_at"
      else
        meas dc error_at find {$out}_error when v($out)=0.7
        set {$out}_error_0v7_pct = "$&error_at"
      end
    end
  end
  echo "dac_point code $k tail_1pct_v $tail_1pct_v folp_1pct_v $folp_1pct_v foln_1pct_v $foln_1pct_v"
  if $study_code eq yes
    echo "dac_compliance code $k tail_1pct_v $tail_1pct_v tail_error_0v5_pct $tail_error_0v5_pct folp_1pct_v $folp_1pct_v folp_error_0v7_pct $folp_error_0v7_pct foln_1pct_v $foln_1pct_v foln_error_0v7_pct $foln_error_0v7_pct follower_shift_pct $follower_shift_pct"
  end
end

if $study eq yes
  foreach c 0 8 15
    alterparam code = $c
    reset

    * output currents against their unit counts
    op
    let tail_ua = i(vprobe_t) * 1e6
    let folp_ua = i(vprobe_p) * 1e6
    let foln_ua = i(vprobe_n) * 1e6
    let tail_ratio = i(vprobe_t) / v(expect_tail)
    let folp_ratio = i(vprobe_p) / v(expect_fol)
    let foln_ratio = i(vprobe_n) / v(expect_fol)
    let kt_hz_per_a = v(kt_value)
    let kf_hz_per_a = v(kf_value)
    set kt_hz_per_a = "$&kt_hz_per_a"
    set kf_hz_per_a = "$&kf_hz_per_a"
    echo "dac_dc code $c tail_ua $&tail_ua folp_ua $&folp_ua foln_ua $&foln_ua tail_ratio $&tail_ratio folp_ratio $&folp_ratio foln_ratio $&foln_ratio"

    * noise at 1 MHz
    noise v(itail) iinject lin 1 1meg 1meg
    let tail_pa = onoise_spectrum * 1e12
    set tail_pa = "$&tail_pa"
    noise v(ifolp) iinject lin 1 1meg 1meg
    let folp_pa = onoise_spectrum * 1e12
    set folp_pa = "$&folp_pa"
    noise v(ifoln) iinject lin 1 1meg 1meg
    let foln_pa = onoise_spectrum * 1e12
    set foln_pa = "$&foln_pa"

    * the common part: the gate line's noise, referred to the injection that
    * sits on the line, times the sum's gain from that injection; what the
    * units put back onto the line through their gates counts as common,
    * a few per cent of it
    noise v(fm) iinject lin 1 1meg 1meg
    let fm_hz = onoise_spectrum
    let sum_gain = onoise_spectrum / inoise_spectrum
    set fm_hz = "$&fm_hz"
    set sum_gain = "$&sum_gain"
    noise v(gline) iinject lin 1 1meg 1meg
    let line_nv = onoise_spectrum * 1e9
    let common_hz = inoise_spectrum * $sum_gain
    let common_pa = common_hz / abs($kf_hz_per_a) * 1e12
    let common_dbc = db(common_hz / (sqrt(2) * 1e6))
    let lbias_dbc = db($fm_hz / (sqrt(2) * 1e6))
    echo "dac_noise code $c kt_hz_per_a $kt_hz_per_a kf_hz_per_a $kf_hz_per_a tail_pa $tail_pa folp_pa $folp_pa foln_pa $foln_pa common_pa $&common_pa common_dbc $&common_dbc line_nv $&line_nv fm_hz $fm_hz lbias_dbc $&lbias_dbc"
  end
end
.endc
.end
