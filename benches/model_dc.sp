* model_dc.sp  test-mode DC transfer and IF response for the model's parameters
*
* Run by benches/model.py (not a bench of its own). Test mode, en high: the tester's DC
* on rfcm through 50 ohm a side, swept over +-200 mV at the pins (source vx, with the
* pins' divider of 0.981); the transfer at pol = 1 and pol = 0 with the trim at its
* mid code, and at pol = 1 with the code 8 higher; an AC sweep of the IF response
* from the same source at pol = 1, mid code. The DC transfer needs no transient: the
* comparator is off while strobe is low and nothing in the path is clocked.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/ctl_test.inc

* tester's DC (and the AC probe) on rfcm through 50 ohm a side
Vx    vx    0 dc 0 ac 1
Erfp  srp   rfcm vx 0 0.5
Rsp   srp   rfp 50
Erfn  srn   rfcm vx 0 -0.5
Rsn   srn   rfn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfcm)

* pol = 1, code 40 (the netlist's pol); then the mid code
alterparam trim_code = 40
reset
dc vx -0.204 0.204 0.004
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata model_dc_trim.dat vrf vif
alterparam trim_code = 32
reset

* pol = 1, mid code: transfer, rfcm and IF response
dc vx -0.204 0.204 0.004
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata model_dc_pol1.dat vrf vif
op
let rfcm_v = v(rfcm)
echo "rfcm_v = $&rfcm_v"
ac dec 20 1e5 1e10
let hif = mag(v(ifp) - v(ifn))
wrdata model_ac.dat hif

* pol = 0, mid code
alter vpol dc = 0
dc vx -0.204 0.204 0.004
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata model_dc_pol0.dat vrf vif
echo "model_dc done"
.endc
.end
