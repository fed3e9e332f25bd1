* vce_wake_held.sp  largest npn13G2 VCE on waking, RF pins held through power-down
*
* From the active operating point the DC-coupled driver keeps the level it had (rfcm's
* active level) on both RF pins from 0.9 ns on, so rfcm stays up however long the
* power-down lasts; en falls at 1 ns and returns at 1001 ns, and the figure is the
* largest VCE over the 60 ns after en rises. LO absent, so that the microsecond runs at
* long steps. A DC operating point in power-down, the state after any length, does not
* converge at ss, 3.6 V, -40 C.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.param powered = 1
.param lo_amp = 0

* controls
Ven   en     0 dc {vdd12} pwl(0 {vdd12} 1n {vdd12} 1.2n 0 1001n 0 1001.2n {vdd12})
Vtm   tm     0 0
Vpol  pol    0 {vdd12}
Vstb  strobe 0 0
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc

.include $ROOT/benches/rf_driver.inc
.param hold_at = 0.9n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1061n 0 0.5n
.include $ROOT/benches/vce_lets.inc
let win = time gt 1001e-9
set vce_file = vce_wake_held.dat
.include $ROOT/benches/vce_window.inc
.endc
.end
