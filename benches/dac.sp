tune_dac: output currents at every code

* outputs held at their lowest points in the oscillator, from the tuning
* study: the tail's trough and the follower emitters' trough
.param vtail=0.86 vfollower=0.85

* the extracted cell's rppd thermal nodes leave the default solver
* stepping gmin for minutes; KLU solves the sweep in seconds
.options klu

Iref 0 iref 100u
X1 iref b0 b1 b2 b3 tail folp foln 0 tune_dac

* code pins from one swept code, so that each code starts from the last
Vcode code 0 0
Bbit0 b0 0 v = 1.2 * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bbit1 b1 0 v = 1.2 * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bbit2 b2 0 v = 1.2 * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bbit3 b3 0 v = 1.2 * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))

* outputs
Vtail tail 0 {vtail}
Vfolp folp 0 {vfollower}
Vfoln foln 0 {vfollower}

.control
set num_threads=1

dc vcode 0 15 1
let folp = -i(vfolp) * 1e6
let foln = -i(vfoln) * 1e6
let tail = -i(vtail) * 1e6
let codes = length(folp)

let k = 0
while k < codes
  let folp_ua = folp[k]
  let foln_ua = foln[k]
  let tail_ua = tail[k]
  set code = "$&k"
  echo "dac_code code $code folp_ua $&folp_ua foln_ua $&foln_ua tail_ua $&tail_ua"

  * braces, as $code_ua would name the variable code_ua
  echo "iout_code{$code}_ua = $&folp_ua"
  echo "foln_code{$code}_ua = $&foln_ua"
  echo "tail_code{$code}_ua = $&tail_ua"
  let k = k + 1
end
.endc
.end
