* dclin.sp  test-mode DC transfer, trimmed, straight-line deviation at each LO polarity
*
* The tester trims first (trim_search.inc, at 27 C and 3.3 V); the code found is then
* held at the corner's own supply and temperature, as on a trimmed part. The DC steps
* through 21 levels of 20 mV (-200 to +200 mV), 60 ns a level, each read 58 ns in,
* because the IF output carries a self-heating tail of about 12 ns after each step and
* the DC operating point does not converge at every corner. The same staircase at the
* mid code gives the untrimmed figure.
.include $ROOT/benches/dc_tester.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/trim_search.inc

* the measurement at the corner, trimmed and then at the mid code
alterparam search = 0
alterparam vdd = $vdd_text
alterparam vdd12 = $vdd12_text
alterparam trim_code = $code
reset
option temp = $temp_text
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.tail) v(xdut.emid) v(xdut.ifnp) v(xdut.qp)
tran 1n 2760n 0 1n uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin.dat vrf vif

* headroom over the sweeps: the two single-device sinks, the cascode, the IF node
let room_casc = v(xdut.ifnp) - v(xdut.qp)
meas tran tail_min_v min v(xdut.tail) from=100n to=2760n
meas tran emid_min_v min v(xdut.emid) from=100n to=2760n
meas tran casc_vds_min_v min room_casc from=100n to=2760n
meas tran ifnode_max_v max v(xdut.ifnp) from=100n to=2760n

alterparam trim_code = 32
reset
option temp = $temp_text
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 1n 2760n 0 1n uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_mid.dat vrf vif
.endc
.end
