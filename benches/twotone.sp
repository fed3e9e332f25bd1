* twotone.sp  two RF tones 1 MHz apart through the whole mixer
*
* Run by benches/twotone.py (make twotone, outside CI), which sets a1 and a2. From power-up with en rising at 10 ns and the LO running: tones at 2.450 and
* 2.451 GHz, each a1 (a2) differential peak from 2 x 50 ohm on rfcm, IF into
* 2 kohm || 2 pF. Every tone, the LO and the IF products are periodic in 1 us.
.param a1 = 0.1 a2 = 0.1
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF: two sources in series a side, sitting on rfcm
Vrp1  rfcm  mrp  sin(0 {a1/2} 2.450g)
Vrp2  mrp   srp  sin(0 {a2/2} 2.451g)
Rsp   srp   rfp  50
Vrn1  rfcm  mrn  sin(0 {-a1/2} 2.450g)
Vrn2  mrn   srn  sin(0 {-a2/2} 2.451g)
Rsn   srn   rfn  50

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 10p 1.1u 0 20p uic
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let cm  = (v(ifp) + v(ifn))/2
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vif vrf cm
.endc
.end
