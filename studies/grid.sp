vco_core grid: frequency against tail and follower current, for the thesis's tuning table

.param itail=1.8m ifol=0.8m

Vcc vcc 0 {vdd}
Xdut vcc 0 tail folp foln outp outn vco_core
It tail 0 {itail}
Ip folp 0 {ifol}
In foln 0 {ifol}
Rlp vcc outp 50
Rln vcc outn 50
Ik xdut.tp xdut.tn pulse(0 1m 0.1n 1p 1p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

foreach tail 0.87 1.8 2.73
  foreach follower 0.2 0.47 0.8 1.14 1.47
    alterparam itail = {$tail}m
    alterparam ifol = {$follower}m
    reset
    tran 0.5p 9n 6n
    let vdiff = v(xdut.tp) - v(xdut.tn)
    linearize vdiff
    wrdata grid_{$tail}_{$follower}.txt vdiff
  end
end
.endc
.end
