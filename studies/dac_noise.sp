tune_dac noise: output current noise and frequency noise of the bias at codes 0, 8 and 15, compliance at every code

.param code=0 n0=7 nt=41 kt=-313e9 kf=790e9
.param iref=100u iu={2 * iref / 3}
.param vbase=1.65 vtail=0.7 vcollector=1.6

.include netlist/tune_dac.spice

.subckt dac_cascode c e b sub
XQ1 c b e sub npn13G2 Nx=2
.ends

* the DAC, fed at its IREF pin
Iref 0 iref {iref}
X1 iref b0 b1 b2 b3 tail folp foln 0 tune_dac

* code pins and the cascode base
Vbit0 b0 0 {1.2 * (floor(code) - 2 * floor(code / 2))}
Vbit1 b1 0 {1.2 * (floor(code / 2) - 2 * floor(code / 4))}
Vbit2 b2 0 {1.2 * (floor(code / 4) - 2 * floor(code / 8))}
Vbit3 b3 0 {1.2 * (floor(code / 8) - 2 * floor(code / 16))}
Vbase base 0 {vbase}

* cascodes and the oscillator's side, with probes of the sunk currents
Xcas_p colp folp base 0 dac_cascode
Xcas_n coln foln base 0 dac_cascode
Vcollector collector 0 {vcollector}
Vprobe_p collector colp 0
Vprobe_n collector coln 0
Vtail tail_source 0 {vtail}
Vprobe_t tail_source tail 0

* noise input on the cell's gate line behind its filter, by the name that
* ngspice gives the node when it flattens X1; no current at the operating
* point
Iinject 0 x1.gline 0 ac 1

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
.nodeset v(folp)=0.8 v(foln)=0.8 v(iref)=0.85 v(x1.gref)=0.55 v(x1.gline)=0.55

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
  * first step, so the loop below finds it
  foreach out tail folp foln
    if $out eq tail
      dc vtail 0.7 0.3 -0.01
      let current = i(vprobe_t)
    end
    if $out eq folp
      dc vbase 1.65 1.1 -0.01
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
    noise v(x1.gline) iinject lin 1 1meg 1meg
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
