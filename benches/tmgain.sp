* tmgain.sp  RF conversion gain against the test-mode DC gain less 2/pi
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc

* controls: the DC sweep is in test mode (dc values), the transient mixes (pwl values)
Ven   en     0 dc {vdd12} pwl(0 0 10n 0 10.2n {vdd12})
Vtm   tm     0 dc {vdd12} pwl(0 0 1n 0)
Vpol  pol    0 dc {vdd12} pwl(0 0 1n {vdd12})
Vstb  strobe 0 0

* RF: the tester's DC sweep in the DC analysis, the -30 dBm tone in the transient
Vd    vd    0 0
Vrfp  rfcm  mrp sin(0 5m 2.45g)
Erfp  srp   mrp vd 0 0.5
Rsp   srp   rfp 50
Vrfn  rfcm  mrn sin(0 -5m 2.45g)
Erfn  srn   mrn vd 0 -0.5
Rsn   srn   rfn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC sweep first: an operating point after the transient would start from its end
dc Vd -0.2 0.2 0.01
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata tmgain_dc.dat vrf vif

* gain over two IF periods, 60-260 ns
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 10p 260n 0 20p uic
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata tmgain_rf.dat vif vrf
.endc
.end
