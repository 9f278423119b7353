vco_core tank: loaded resonance and Q, and the frequency's sensitivity to each DAC output

* the sinks follow tune.sp; dtail and dfol move the tail and the summed
* follower current by whole units
.param iu=66.7u n0=7 nt=41 code=0 dtail=0 dfol=0 cbreak=1e-18 bbreak=1e-18 zac=1 yac=0
.param kick=1m kick_at=0.1n kick_width=100p
.param ivb=0 ivk=0 ict=0

Vcc vcc 0 {vdd}
Xdut vcc 0 tail folp foln outp outn vco_core
It tail 0 {(nt - 2 * code + dtail) * iu}
Ip folp 0 {(n0 + code + dfol / 2) * iu}
In foln 0 {(n0 + code + dfol / 2) * iu}
Rlp vcc outp 50
Rln vcc outn 50
Ik xdut.tp xdut.tn pulse(0 {kick} {kick_at} 1p 1p {kick_width} 1)

* for the AC runs the follower emitters are held at AC ground, which cuts
* the loop there and leaves the tank loaded by the pair's collectors and
* the followers' bases
Cbp xdut.ep 0 {cbreak}
Cbn xdut.en 0 {cbreak}
Iz xdut.tn xdut.tp dc 0 ac {zac}

* for the emitter load the follower bases are held at AC ground instead,
* and the current goes into one follower's emitter
Cfp xdut.bp 0 {bbreak}
Cfn xdut.bn 0 {bbreak}
Iy 0 xdut.ep dc 0 ac {yac}

* a step of current into each bias node gives its voltage and frequency
* shift, and so the node's df/dV
Ivb 0 xdut.vb {ivb}
Ivk 0 xdut.vk {ivk}
Ict 0 xdut.ct {ict}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

foreach c 0 8 15
  alterparam code = $c
  alterparam cbreak = 1
  alterparam dtail = 0
  alterparam dfol = 0
  reset
  op
  let dc_ct = v(xdut.ct)
  let dc_tp = v(xdut.tp)
  let dc_ep = v(xdut.ep)
  let dc_bp = v(xdut.bp)
  let dc_tail = v(tail)
  let dc_fol = v(folp)
  let dc_vb = v(xdut.vb)
  let dc_vk = v(xdut.vk)
  let dc_vo = v(xdut.vo)
  let dc_bt = v(xdut.bt)
  echo "tank_dc code $c ct $&dc_ct tp $&dc_tp ep $&dc_ep bp $&dc_bp tail $&dc_tail fol $&dc_fol vb $&dc_vb vk $&dc_vk vo $&dc_vo bt $&dc_bt"

  * noise of the bias nodes at 1 MHz, with the loop closed
  alterparam cbreak = 1e-18
  reset
  noise v(xdut.vb) iz lin 1 1meg 1meg
  let noise_vb = onoise_spectrum
  echo "tank_noise code $c node vb v $&noise_vb"
  noise v(xdut.vk) iz lin 1 1meg 1meg
  let noise_vk = onoise_spectrum
  echo "tank_noise code $c node vk v $&noise_vk"
  noise v(xdut.ct) iz lin 1 1meg 1meg
  let noise_ct = onoise_spectrum
  echo "tank_noise code $c node ct v $&noise_ct"
  alterparam cbreak = 1
  reset
  op

  * what loads a follower's emitter: the MIM and the junction and
  * diffusion capacitances of the devices on that node
  let cap_mim = @c.xdut.xcep.c1[capacitance]
  let cap_pair = @q.xdut.xqp.qnpn13g2[cbe] + @q.xdut.xqp.qnpn13g2[cbc] + @q.xdut.xqp.qnpn13g2[cbep]
  let cap_follower = @q.xdut.xfp.qnpn13g2[cbe]
  let cap_cascode = @q.xdut.xkp.qnpn13g2[cbc] + @q.xdut.xkp.qnpn13g2[cbep] + @q.xdut.xkp.qnpn13g2[cbcp]
  let cap_buffer = @q.xdut.xdp.qnpn13g2[cbe] + @q.xdut.xdp.qnpn13g2[cbc] + @q.xdut.xdp.qnpn13g2[cbep]
  echo "tank_load code $c mim $&cap_mim pair $&cap_pair follower $&cap_follower cascode $&cap_cascode buffer $&cap_buffer"
  ac lin 1601 6e9 14e9
  let zr = real(v(xdut.tp) - v(xdut.tn))
  let zi = imag(v(xdut.tp) - v(xdut.tn))
  wrdata tank_ac_{$c}.txt zr zi

  * the whole load on the follower's emitter at 10 GHz, from its admittance
  alterparam cbreak = 1e-18
  alterparam bbreak = 1
  alterparam zac = 0
  alterparam yac = 1
  reset
  ac lin 1 10e9 10e9
  let cap_node = imag(1 / v(xdut.ep)) / (2 * pi * 10e9)
  echo "tank_node code $c ep_cap $&cap_node"
  alterparam bbreak = 1e-18
  alterparam zac = 1
  alterparam yac = 0

  alterparam cbreak = 1e-18
  * the base run keeps the pair's base voltage, whose lag behind the tank
  * is the phase that the tank makes up
  alterparam dtail = 0
  alterparam dfol = 0
  reset
  tran 0.5p 9n 6n
  let vdiff = v(xdut.tp) - v(xdut.tn)
  let vbase = v(xdut.en) - v(xdut.ep)
  linearize vdiff vbase
  wrdata tank_{$c}_base.txt vdiff vbase

  alterparam dtail = 1
  alterparam dfol = 0
  reset
  tran 0.5p 9n 6n
  let vdiff = v(xdut.tp) - v(xdut.tn)
  linearize vdiff
  wrdata tank_{$c}_tail_up.txt vdiff

  alterparam dtail = -1
  alterparam dfol = 0
  reset
  tran 0.5p 9n 6n
  let vdiff = v(xdut.tp) - v(xdut.tn)
  linearize vdiff
  wrdata tank_{$c}_tail_down.txt vdiff

  alterparam dtail = 0
  alterparam dfol = 1
  reset
  tran 0.5p 9n 6n
  let vdiff = v(xdut.tp) - v(xdut.tn)
  linearize vdiff
  wrdata tank_{$c}_fol_up.txt vdiff

  alterparam dtail = 0
  alterparam dfol = -1
  reset
  tran 0.5p 9n 6n
  let vdiff = v(xdut.tp) - v(xdut.tn)
  linearize vdiff
  wrdata tank_{$c}_fol_down.txt vdiff
  alterparam dfol = 0

  alterparam ivb = 20u
  reset
  op
  let step_vb = v(xdut.vb)
  echo "tank_step code $c node vb v $&step_vb"
  tran 0.5p 9n 6n
  let vdiff = v(xdut.tp) - v(xdut.tn)
  linearize vdiff
  wrdata tank_{$c}_vb_up.txt vdiff
  alterparam ivb = 0

  alterparam ivk = 5u
  reset
  op
  let step_vk = v(xdut.vk)
  echo "tank_step code $c node vk v $&step_vk"
  tran 0.5p 9n 6n
  let vdiff = v(xdut.tp) - v(xdut.tn)
  linearize vdiff
  wrdata tank_{$c}_vk_up.txt vdiff
  alterparam ivk = 0

  alterparam ict = 1m
  reset
  op
  let step_ct = v(xdut.ct)
  echo "tank_step code $c node ct v $&step_ct"
  tran 0.5p 9n 6n
  let vdiff = v(xdut.tp) - v(xdut.tn)
  linearize vdiff
  wrdata tank_{$c}_ct_up.txt vdiff
  alterparam ict = 0
end
.endc
.end
