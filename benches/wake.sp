* wake.sp  wake-up: IF common mode and differential settling after en
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF pins held at rfcm through 50 ohm, no tone
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50

* board load on rfcm: 3 pF of pad, ESD and trace, and a driver's 5 pF input behind 100 ohm
Cpad  rfcm  0   3p
Rdin  rfcm  din 100
Cdin  din   0   5p

.control
set num_threads=1
save v(ifp) v(ifn)
tran 50p 140n 0 50p uic

* common mode and differential output, each averaged over an LO period by the
* measurement; final values from 110-140 ns
let cm = (v(ifp) + v(ifn))/2
let dif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata wake.dat cm dif
.endc
.end
