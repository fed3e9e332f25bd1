* iact.sp  active supply current while mixing
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF: -30 dBm tone on rfcm
Vrfp  rfcm  srp sin(0 5m 2.45g)
Rsp   srp   rfp 50
Vrfn  rfcm  srn sin(0 -5m 2.45g)
Rsn   srn   rfn 50

.control
set num_threads=1
save i(Vcc) i(Vdd12)
tran 50p 60n 0 50p uic

* both supplies over 40-60 ns, after the wake
let isup = -i(Vcc) - i(Vdd12)
set wr_singlescale
set wr_vecnames
wrdata iact.dat isup
.endc
.end
