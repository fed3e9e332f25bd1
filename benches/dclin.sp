* dclin.sp  test-mode DC transfer, straight-line deviation at each LO polarity
.include $ROOT/benches/pins.inc
.include $ROOT/benches/ctl_test.inc

* tester: a DC differential on rfcm through 50 ohm a side
Vd    vd    0 0
Erfp  srp   rfcm vd 0 0.5
Rsp   srp   rfp 50
Erfn  srn   rfcm vd 0 -0.5
Rsn   srn   rfn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pol = 1
dc Vd -0.2 0.2 0.01
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_pos.dat vrf vif

* pol = 0
alter Vpol dc = 0
dc Vd -0.2 0.2 0.01
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_neg.dat vrf vif
.endc
.end
