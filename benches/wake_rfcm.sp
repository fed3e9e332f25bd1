* wake_rfcm.sp  wake-up with a board capacitor decoupling rfcm
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF pins held at rfcm through 50 ohm, no tone
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50

* board load on rfcm: the wake bench's pad and driver input, and a decoupling capacitor
* of c_rfcm, the largest that keeps the wake within 100 ns at every corner: rfcm
* settles with a time constant of about 30 ns at 80 pF (tt), 97 ns at 80 pF and 108 ns at 90 pF (tt)
.param c_rfcm = 80p
Cpad  rfcm  0   3p
Rdin  rfcm  din 100
Cdin  din   0   5p
Cdec  rfcm  0   {c_rfcm}

.control
set num_threads=1
save v(ifp) v(ifn)
* 300 ns, so that a wake near 100 ns is read against a final value from 250-300 ns
tran 50p 300n 0 50p uic

let cm = (v(ifp) + v(ifn))/2
set wr_singlescale
set wr_vecnames
wrdata wake_rfcm.dat cm
.endc
.end
