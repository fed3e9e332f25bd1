* wake.sp  wake-up: en rising to IF common mode within 10 mV
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF pins held at rfcm through 50 ohm, no tone
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50

.control
set num_threads=1
save v(ifp) v(ifn)
tran 50p 140n 0 50p uic

* common mode averaged over each LO period; final value from 110-140 ns
let cm = (v(ifp) + v(ifn))/2
set wr_singlescale
set wr_vecnames
wrdata wake.dat cm
.endc
.end
