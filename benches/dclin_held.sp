* dclin_held.sp  test-mode DC transfer with the 27 C trim code held at -40 C and 85 C
*
* A part is trimmed once, at 27 C and 3.3 V (trim_search.inc), and keeps that code at
* every temperature. This deck measures the trimmed transfer of the same sample at both
* ends of the temperature range, at the corner's supply, each on a slow transient ramp of
* the tester's source. From scratch, the operating point failed at 85 C in 4 of 10
* mismatch samples at tt (every stepping method, the values going to NaN), and at -40 C
* in one sample once the bleed had its three parts (design notes 70, 75), while a
* transient from uic reaches it. The ramp is quasi-static:
* 0.1 mV/ns against the IF pole (1.6 ns) and the HBTs' thermal time constants (a few ns)
* lags the input by about 1 mV, an offset that the least-squares line takes up; on a
* sample where both run, ramp and sweep gave 0.5173 % and 0.5168 % (design note 70).
.include $ROOT/benches/dc_tester.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/trim_search.inc

* the held code at -40 C, then at 85 C, each at pol = 1 and pol = 0, each on the ramp
alterparam vdd = $vdd_text
alterparam vdd12 = $vdd12_text
alterparam trim_code = $code
reset
option temp = -40
save v(rfp) v(rfn) v(ifp) v(ifn)
alter vpol dc = $vdd12_text
tran 2n 4300n 300n 10n uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_cold_pol1.dat vrf vif
alter vpol dc = 0
tran 2n 4300n 300n 10n uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_cold_pol0.dat vrf vif

reset
option temp = 85
save v(rfp) v(rfn) v(ifp) v(ifn)
alter vpol dc = $vdd12_text
tran 2n 4300n 300n 10n uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_hot_pol1.dat vrf vif
alter vpol dc = 0
tran 2n 4300n 300n 10n uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata dclin_hot_pol0.dat vrf vif
.endc
.end
