* dclin.sp  test-mode DC transfer, trimmed, straight-line deviation at each LO polarity
*
* The tester trims first (trim_search.inc, at 27 C and 3.3 V); the code found is then
* held at the corner's own supply and temperature, as on a trimmed part. The transfer is
* a DC sweep at 2 mV steps past +-200 mV at the pins, at pol = 1 and pol = 0: every point
* is settled, self-heating included. The post script fits the least-squares line over
* +-200 mV at the pins (the sweep resampled on a uniform grid). The same sweeps at the
* mid code give the untrimmed figure.
.include $ROOT/benches/dc_tester.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/trim_search.inc

* the measurement at the corner, trimmed and then at the mid code
alterparam vdd = $vdd_text
alterparam vdd12 = $vdd12_text
alterparam trim_code = $code
reset
option temp = $temp_text
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.tail) v(xdut.emid) v(xdut.ifnp) v(xdut.qp)
alter vpol dc = $vdd12_text
dc vx -0.208 0.208 0.002
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_pol1.dat vrf vif
* each analysis makes a new plot: carry the first sweep's extremes as text
let m = vecmin(v(xdut.tail))
set tail_1 = "$&m"
let m = vecmin(v(xdut.emid))
set emid_1 = "$&m"
let m = vecmin(v(xdut.ifnp) - v(xdut.qp))
set casc_1 = "$&m"
let m = vecmax(v(xdut.ifnp))
set ifnode_1 = "$&m"
alter vpol dc = 0
dc vx -0.208 0.208 0.002
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_pol0.dat vrf vif

* headroom over both sweeps: the two single-device sinks, the cascode, the IF node
* (min(a, b) = (a + b - |a - b|)/2)
let tail_1 = $tail_1
let emid_1 = $emid_1
let casc_1 = $casc_1
let ifnode_1 = $ifnode_1
let tail_0 = vecmin(v(xdut.tail))
let emid_0 = vecmin(v(xdut.emid))
let casc_0 = vecmin(v(xdut.ifnp) - v(xdut.qp))
let ifnode_0 = vecmax(v(xdut.ifnp))
let tail_min_v = (tail_1 + tail_0 - abs(tail_1 - tail_0))/2
let emid_min_v = (emid_1 + emid_0 - abs(emid_1 - emid_0))/2
let casc_vds_min_v = (casc_1 + casc_0 - abs(casc_1 - casc_0))/2
let ifnode_max_v = (ifnode_1 + ifnode_0 + abs(ifnode_1 - ifnode_0))/2
echo "tail_min_v = $&tail_min_v"
echo "emid_min_v = $&emid_min_v"
echo "casc_vds_min_v = $&casc_vds_min_v"
echo "ifnode_max_v = $&ifnode_max_v"

alterparam trim_code = 32
reset
option temp = $temp_text
save v(rfp) v(rfn) v(ifp) v(ifn)
alter vpol dc = $vdd12_text
dc vx -0.208 0.208 0.002
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_mid_pol1.dat vrf vif
alter vpol dc = 0
dc vx -0.208 0.208 0.002
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_mid_pol0.dat vrf vif
.endc
.end
