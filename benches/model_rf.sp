* model_rf.sp  two tones 10 MHz apart for the model's cubic term
*
* Run by benches/model.py (not a bench of its own), which sets a1 and a2. From power-up
* with en rising at 10 ns and the LO running: tones at 2.46 and 2.47 GHz, each a1 (a2)
* differential peak from 2 x 50 ohm on rfcm; IF at 20 and 30 MHz, third-order products
* at 10 and 40 MHz. One common period of every tone, 60-160 ns, is read after the wake.
.param a1 = 0.1 a2 = 0.1
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF: two sources in series a side, sitting on rfcm
Vrp1  rfcm  mrp  sin(0 {a1/2} 2.46g)
Vrp2  mrp   srp  sin(0 {a2/2} 2.47g)
Rsp   srp   rfp  50
Vrn1  rfcm  mrn  sin(0 {-a1/2} 2.46g)
Vrn2  mrn   srn  sin(0 {-a2/2} 2.47g)
Rsn   srn   rfn  50

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 10p 160n 0 20p uic
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata model_rf.dat vif vrf
.endc
.end
