* model_tran.sp  wake and -30 dBm conversion gain for the model's parameters
*
* Run by benches/model.py (not a bench of its own). From power-up with en rising at
* 10 ns, the LO running and the -30 dBm tone on: the IF common mode gives the wake
* time and the power-down level, one IF period (60-160 ns) the transistors' conversion
* gain, as in the gain bench (which reads two periods).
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
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let cm  = (v(ifp) + v(ifn))/2
set wr_singlescale
set wr_vecnames
wrdata model_tran.dat vif vrf cm
.endc
.end
