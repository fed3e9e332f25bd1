* vce_wake.sp  largest npn13G2 VCE on waking from short power-downs
*
* From the active operating point (settled, LO running), en falls at 1 ns and returns at
* 41 ns, falls again at 101 ns and returns at 251 ns: the largest VCE over the wake
* after 40 ns (41-101 ns) and after 150 ns of power-down (251-301 ns), while rfcm is still
* falling through its power-down pull-down. Magnitudes count, as in the vce bench.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.param powered = 1

* controls
Ven   en     0 dc {vdd12} pwl(0 {vdd12} 1n {vdd12} 1.2n 0 41n 0 41.2n {vdd12}
+ 101n {vdd12} 101.2n 0 251n 0 251.2n {vdd12})
Vtm   tm     0 0
Vpol  pol    0 {vdd12}
Vstb  strobe 0 0
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc

* board load on rfcm: 3 pF of pad, ESD and trace; the DC-coupled driver takes its bias
* from rfcm through 100 ohm into its 5 pF input and drives the pins with it through 50 ohm
.include $ROOT/benches/rf_driver.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 15 ps steps: 20 ps resolve the VCE peaks of the 2.44 GHz LO (the vce bench), but
* stopped with "timestep too small" at ss, 3.6 V, 85 C, 49 ns into the first wake
tran 1n 301n 0 15p
.include $ROOT/benches/vce_lets.inc
let win = (time gt 41e-9) and (time lt 101e-9)
set vce_file = vce_wake_40n.dat
.include $ROOT/benches/vce_window.inc
let win = time gt 251e-9
set vce_file = vce_wake_150n.dat
.include $ROOT/benches/vce_window.inc
.endc
.end
