* tmgain.sp  RF conversion gain against the test-mode DC gain less 2/pi
*
* Two transients from power-up: first test mode with the tester's DC ramped through
* +-200 mV over 100-300 ns (LO off, the slope of the line is the DC gain), then mixing
* with the -30 dBm tone (the gain over 60-160 ns, one IF period). tmode selects between them.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc
.param tmode = 1

* controls
Ven   en     0 pwl(0 0 10n 0 10.2n {vdd12})
Vtm   tm     0 pwl(0 0 1n {tmode*vdd12})
Vpol  pol    0 pwl(0 0 1n {vdd12})
Vstb  strobe 0 0

* LO: 0.4 V differential peak from 2 x 50 ohm, AC-coupled, off in test mode
Vlop  slp   0 sin(0 {0.2*(1-tmode)} 2.44g)
Rlp   slp   clp 50
Clp   clp   lop 2p
Vlon  sln   0 sin(0 {-0.2*(1-tmode)} 2.44g)
Rln   sln   cln 50
Cln   cln   lon 2p
Rlp0  lop   0 1g
Rln0  lon   0 1g

* RF: the tester's DC ramp in test mode, the -30 dBm tone when mixing
Vd    vd    0 pwl(0 0 1n {-0.2*tmode} 100n {-0.2*tmode} 300n {0.2*tmode})
Vrfp  rfcm  mrp sin(0 {5m*(1-tmode)} 2.45g)
Erfp  srp   mrp vd 0 0.5
Rsp   srp   rfp 50
Vrfn  rfcm  mrn sin(0 {-5m*(1-tmode)} 2.45g)
Erfn  srn   mrn vd 0 -0.5
Rsn   srn   rfn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)

tran 1n 300n 0 1n uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata tmgain_dc.dat vrf vif

alterparam tmode = 0
reset
tran 10p 160n 0 20p uic
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata tmgain_rf.dat vif vrf
.endc
.end
