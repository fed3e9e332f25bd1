* screen.sp  the production gain screen on one part: trim, zero-RF readings, verdicts
*
* The tester's procedure on one part, as the datasheet gives it (section 6):
*  1. the trim search of trim_search.inc (DC analyses at 27 C, 3.3 V); the code found
*     is then held at the corner's supply and temperature;
*  2. from power-up (en at 10 ns, LO pins open, zero RF) the tester holds zm_seq in
*     hold mode at hold_pol 1, then 0, and reads ifp - ifn at each (v0_pol1, v0_pol0;
*     its voltmeter's sample-and-hold, screen_tester.inc);
*  3. three sequences at +150, -150 and +100 mV at the RF pins, each with the
*     thresholds around s v0_pol at each polarity (function_stim.py): zm_seq
*     (rtl/zm_seq.sv, co-simulated in Icarus through d_cosim, build/sim/zm_seq.vvp from
*     make cosim) drives tm, pol and strobe, and the comparator decides.
* The post script (screen_meas.py) prints rejects (verdicts pass_pol0 and pass_pol1
* read 0, or missing: 0 = part passed), margin_mv (the worst distance of s(ifp - ifn)
* at a strobe to the nearer threshold, pins, positive inside), each reading's margin
* and DC gain from zero RF. Icarus runs once in an ngspice process, so zm_seq enters
* the circuit only after the search's resets (with_seq = 1).
.param with_seq = 0
.include $ROOT/benches/pins.inc
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/screen_stim.inc
.include $ROOT/benches/screen_tester.inc

* RF: the search's source vx (as dc_tester.inc) in series with the screen's levels
* (Vdcp, Vdcn: 0 in DC analyses), differential on rfcm through 50 ohm a side
Vx    vx    0 dc 0
Erfp  mrp   rfcm vx 0 0.5
Erfn  mrn   rfcm vx 0 -0.5
Rsp   srp   rfp 50
Rsn   srn   rfn 50

* en: high in the search, at 10 ns in the transient; LO pins open
Ven   en    0 dc {vdd12} pwl(0 0 10n 0 10.2n {vdd12})
Rlp   lop   0 1g
Rln   lon   0 1g

.if (with_seq == 0)
* the search: tm and pol high from the tester, as the DC benches have them
Vtm   tm     0 {vdd12}
Vpol  pol    0 {vdd12}
Vstb  strobe 0 0
.else
* zm_seq: the tester's logic and the verdicts in at half of vdd12, in the order of the
* wrapper's ports (benches/zm_seq_cosim.sv)
Atst  [clk rst_n start hold hold_pol set7 set6 set5 set4 set3 set2 set1 set0]
+     [dclk drst dstart dhold dhpol ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] logic_in
Avrd  [above below] [dabove dbelow] logic_in
Aseq  [dclk drst dstart dhold dhpol ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dabove dbelow]
+     [dtm dpol dstrobe dpass_pol0 dpass_pol1 ddone] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/zm_seq.vvp"] delay=10p
.model logic_in adc_bridge in_low={vdd12/2} in_high={vdd12/2} rise_delay=10p fall_delay=10p
* outputs at vdd12 through 0.2 ns edges; tm, pol and strobe from 50 ohm drivers
Adrv  [dtm dpol dstrobe dpass_pol0 dpass_pol1 ddone] [tmd pold strobed pass_pol0 pass_pol1 done]
+     logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd12} t_rise=0.2n t_fall=0.2n
Rtm   tmd     tm     50
Rpol  pold    pol    50
Rstb  strobed strobe 50
.endif

.control
set num_threads=1
* 1. the trim search, at 27 C and 3.3 V
.include $ROOT/benches/trim_search.inc

* 2-3. at the corner's supply and temperature with the code found, zm_seq in the loop;
* XSPICE devices lower trtol to 1 for the whole circuit: keep the others' step control
alterparam vdd = $vdd_text
alterparam vdd12 = $vdd12_text
alterparam trim_code = $code
alterparam with_seq = 1
reset
option temp = $temp_text
set xtrtol=7
save v(ifp) v(ifn) v(rfp) v(rfn) v(thhp) v(thhn) v(thlp) v(thln) v(strobe) v(pol) v(done) v(pass_pol0) v(pass_pol1) v(h1) v(h0) v(vdd12)
tran 1n $&t_stop 0 uic
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let thh = v(thhp) - v(thhn)
let thl = v(thlp) - v(thln)
let strb = v(strobe)
let polr = v(pol)
let dn = v(done)
let p0 = v(pass_pol0)
let p1 = v(pass_pol1)
let v0p1 = v(h1)
let v0p0 = v(h0)
let v12 = v(vdd12)
set wr_singlescale
set wr_vecnames
wrdata screen.dat vif vrf thh thl strb polr dn p0 p1 v0p1 v0p0 v12
.endc
.end
