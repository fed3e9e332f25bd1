* dclin.sp  test-mode DC transfer, straight-line deviation at each LO polarity
*
* The tester's DC steps through 21 levels of 20 mV (-200 to +200 mV) in a transient,
* 60 ns a level, and each level is read 58 ns in: the IF output carries a self-heating
* tail of about 12 ns after each step, and the DC operating point itself does not
* converge at every corner. pol = 1 steps up from 100 ns, pol = 0 down from 1500 ns.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc

* test mode from power-up, en at 10 ns, pol flips at 1440 ns; LO pins open
Ven   en     0 pwl(0 0 10n 0 10.2n {vdd12})
Vtm   tm     0 pwl(0 0 1n {vdd12})
Vpol  pol    0 pwl(0 0 1n {vdd12} 1440n {vdd12} 1440.2n 0)
Vstb  strobe 0 0
Rlp   lop   0 1g
Rln   lon   0 1g

* tester: the staircase, each step a 1 ns ramp, on rfcm through 50 ohm a side
Bvd   vd    0 V = time < 1440e-9
+ ? -0.2 + 0.02*min(20, max(0, floor(max(0, (time - 100e-9)/60e-9)) - 1
+   + min(1, 60*(max(0, (time - 100e-9)/60e-9) - floor(max(0, (time - 100e-9)/60e-9))))))
+ : 0.2 - 0.02*min(20, max(0, floor(max(0, (time - 1500e-9)/60e-9)) - 1
+   + min(1, 60*(max(0, (time - 1500e-9)/60e-9) - floor(max(0, (time - 1500e-9)/60e-9))))))
Erfp  srp   rfcm vd 0 0.5
Rsp   srp   rfp 50
Erfn  srn   rfcm vd 0 -0.5
Rsn   srn   rfn 50

.control
set num_threads=1
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.tail) v(xdut.emid) v(xdut.ifnp) v(xdut.qp)
tran 1n 2760n 0 1n uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata dclin.dat vrf vif

* headroom over the sweeps: the two single-device sinks, the cascode, the IF node
let room_casc = v(xdut.ifnp) - v(xdut.qp)
meas tran tail_min_v min v(xdut.tail) from=100n to=2760n
meas tran emid_min_v min v(xdut.emid) from=100n to=2760n
meas tran casc_vds_min_v min room_casc from=100n to=2760n
meas tran ifnode_max_v max v(xdut.ifnp) from=100n to=2760n
.endc
.end
