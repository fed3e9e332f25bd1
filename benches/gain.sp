* gain.sp  conversion gain at -30 dBm RF, 10 MHz IF
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF: -30 dBm in 50 ohm is 10 mV differential peak (5 mV a side), sitting on rfcm
Vrfp  rfcm  srp sin(0 5m 2.45g)
Rsp   srp   rfp 50
Vrfn  rfcm  srn sin(0 -5m 2.45g)
Rsn   srn   rfn 50

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 10p 160n 0 20p uic

* fundamental over one IF period (60-160 ns), after the wake: every tone is periodic
* in it (RF 245, LO 244 and IF 1 periods)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata gain.dat vif vrf
.endc
.end
