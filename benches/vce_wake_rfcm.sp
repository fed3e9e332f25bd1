* vce_wake_rfcm.sp  largest npn13G2 VCE on waking after 1 us, 80 pF on rfcm
*
* The wake_rfcm bench's board (80 pF decoupling rfcm beside the pad and the driver's
* input): from the active operating point en falls at 1 ns and returns at 1001 ns, when
* rfcm has fallen only part of the way; the largest VCE over the 60 ns after en rises.
* LO absent, so that the microsecond runs at long steps (0.5 ns steps and 50 ps read the
* same peak within 1 mV); the wakes with the LO running are vce_wake's.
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
Cdec  rfcm  0   80p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1061n 0 0.5n
.include $ROOT/benches/vce_lets.inc
let win = time gt 1001e-9
set vce_file = vce_wake_rfcm.dat
.include $ROOT/benches/vce_window.inc
.endc
.end
