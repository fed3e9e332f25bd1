* function.sp  whole mixer from power-down: wake, mixing, test mode run by zm_seq
*
* Checks counted in errors (46, and one more for each strobe beyond 12 or done beyond 6):
*  gain   conversion gain over 60-160 ns (one IF period), less the most that the
*         coarse tone data can add (meas.py --points-per-period), is at least 8 dB
*  wake   IF common mode, averaged over each LO period, stays within 10 mV of its
*         60-160 ns mean from 100 ns after en rises
*  test mode: zm_seq (rtl/zm_seq.sv, co-simulated in Icarus through d_cosim) drives tm,
*  pol and strobe; the tester gives clock, reset, start, hold and hold_pol, settle, RF
*  DC levels and thresholds (function_stim.inc). The test procedure: with zero RF the
*  tester holds zm_seq in hold mode at hold_pol 1, then 0, and reads ifp - ifn with its
*  voltmeter's sample-and-hold (screen_tester.inc: v0_pol1, v0_pol0); then six
*  sequences at +150, -150 and +100 mV at the RF pins, each first against the test
*  procedure's window, from the specification's 8 dB of conversion gain, then against
*  a window whose near edge lies 20 % beyond the typical output's change from zero RF;
*  at each polarity the window lies around that polarity's reading, s v0_pol (the
*  tester sets the thresholds for pol 1 as pol changes); each sequence strobes at
*  pol = 0 and at pol = 1.
*  H1, H2 tm reads 1, and pol reads 1 (H1) or 0 (H2), in the middle of each reading
*  R1-R12 both verdicts read 1 (outside) 1 ns before each strobe rises
*  C1-C12 the verdicts 2 ns before that strobe falls, where zm_seq samples them: the
*         procedure's window passes (above = below = 0), the 20 %-off one fails
*         (above or below is 1); a strobe missing from the waveform fails both
*  D1-D6  done reads 1 at the end of each sequence (1 ns before the tester's next
*         start, or at the end of the run)
*  P0.1-P0.6, P1.1-P1.6 pass_pol0 and pass_pol1 there: 1 after the procedure's window,
*         0 after the 20 %-off one
*  done rises once a sequence: each missing or extra rise is one error
* Also printed: v0_pol1_mv and v0_pol0_mv, the tester's readings.
* The wait before each strobe (settle) is the tester's, from make seq-settle; see
* function_stim.py. Strobes and done are found on the waveform. en rises at 10 ns
* through a 0.2 ns edge; the LO and the -30 dBm tone fade out over 160-165 ns.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/function_stim.inc
.include $ROOT/benches/screen_tester.inc

* controls not in the schedule; trim at the mid code
Ven   en     0 pwl(0 0 10n 0 10.2n {vdd12})
.include $ROOT/benches/trim_mid.inc

* LO: 0.4 V differential peak from 2 x 50 ohm, AC-coupled, faded out over 160-165 ns
Blop  slp   0 V = 0.2*sin(2*pi*2.44e9*time)*max(0, min(1, (165e-9 - time)/5e-9))
Rlp   slp   clp 50
Clp   clp   lop 2p
Rlp0  lop   0   1g
Blon  sln   0 V = -0.2*sin(2*pi*2.44e9*time)*max(0, min(1, (165e-9 - time)/5e-9))
Rln   sln   cln 50
Cln   cln   lon 2p
Rln0  lon   0   1g

* RF: -30 dBm tone faded out with the LO, then the tester's DC levels, all on rfcm
Brfp  mrp   rfcm V = 5m*sin(2*pi*2.45e9*time)*max(0, min(1, (165e-9 - time)/5e-9))
Rsp   srp   rfp 50
Brfn  mrn   rfcm V = -5m*sin(2*pi*2.45e9*time)*max(0, min(1, (165e-9 - time)/5e-9))
Rsn   srn   rfn 50

* zm_seq in Icarus: the tester's logic and the verdicts in at half of vdd12, in the
* order of the wrapper's ports (benches/zm_seq_cosim.sv, built by make cosim)
Atst  [clk rst_n start hold hold_pol set7 set6 set5 set4 set3 set2 set1 set0]
+     [dclk drst dstart dhold dhpol ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] logic_in
Avrd  [above below] [dabove dbelow] logic_in
Aseq  [dclk drst dstart dhold dhpol ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dabove dbelow]
+     [dtm dpol dstrobe dpass_pol0 dpass_pol1 ddone] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/zm_seq.vvp"] delay=10p
.model logic_in adc_bridge in_low={vdd12/2} in_high={vdd12/2} rise_delay=10p fall_delay=10p

* sequencer outputs at vdd12 through 0.2 ns edges; tm, pol and strobe from 50 ohm drivers
Adrv  [dtm dpol dstrobe dpass_pol0 dpass_pol1 ddone] [tmd pold strobed pass_pol0 pass_pol1 done]
+     logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd12} t_rise=0.2n t_fall=0.2n
Rtm   tmd     tm     50
Rpol  pold    pol    50
Rstb  strobed strobe 50

.control
set num_threads=1
* with any A device, ngspice lowers trtol from 7 to 1 for the whole circuit, which
* doubles the points of the mixing part; xtrtol keeps the other benches' step control
set xtrtol=7
* no step limit: the truncation error kept the steps near 35 ps under the tone, but at
* ff_cold one step reached 41 ps, past the post script's 10 points a period; the
* schedule's step pacer (function_stim.inc) holds the steps to 40 ps over 55-165 ns
* only, where a 40 ps limit on the whole run took 36000 of its 52000 steps after the tone
save v(ifp) v(ifn) v(rfp) v(rfn) v(above) v(below) v(vdd12) v(start) v(strobe) v(done) v(pass_pol0) v(pass_pol1) v(tm) v(pol) v(h1) v(h0)
tran 1n $&t_stop 0 uic

* mixing data for the post script
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let cm  = (v(ifp) + v(ifn))/2
set wr_singlescale
set wr_vecnames
wrdata function.dat vif vrf cm

* test mode: logic 1 above half of vdd12; nothing is printed unless the run ended
let n = length(time)
let tend = time[n-1]
if tend ge t_stop - 1e-12
  let half = v(vdd12)[n-1]/2
  let tm_errors = 0

  * H1 and H2: the readings in hold mode, at pol 1 then pol 0
  meas tran tm1 find v(tm) at=$&t_read1
  meas tran pl1 find v(pol) at=$&t_read1
  meas tran tm0 find v(tm) at=$&t_read0
  meas tran pl0 find v(pol) at=$&t_read0
  let tm_errors = tm_errors + ((tm1 lt half) or (pl1 lt half)) + ((tm0 lt half) or (pl0 gt half))
  let v0_pol1_mv = v(h1)[n-1]*1e3
  let v0_pol0_mv = v(h0)[n-1]*1e3
  echo "v0_pol1_mv = $&v0_pol1_mv"
  echo "v0_pol0_mv = $&v0_pol0_mv"

  * strobe pulses and done rises on the waveform
  let hs = v(strobe) gt half
  let es = hs[1,n-1] - hs[0,n-2]
  let rises = floor(mean(es gt 0.5)*(n-1) + 0.5)
  let falls = floor(mean(es lt -0.5)*(n-1) + 0.5)
  let pulses = rises
  if falls lt rises
    let pulses = falls
  end
  if pulses gt 12
    let tm_errors = tm_errors + pulses - 12
  end
  let hd = v(done) gt half
  let ed = hd[1,n-1] - hd[0,n-2]
  let dones = floor(mean(ed gt 0.5)*(n-1) + 0.5)
  let tm_errors = tm_errors + mag(dones - 6)

  * R and C at each strobe: strobe k belongs to sequence floor((k-1)/2), whose
  * window is the procedure's when that is even
  let k = 1
  while k le 12
    let off = floor((k-1)/2) - 2*floor((k-1)/4)
    if k le pulses
      meas tran trise when v(strobe)=$&half rise=$&k
      meas tran tfall when v(strobe)=$&half fall=$&k
      let tr = trise - 1e-9
      let tc = tfall - 2e-9
      meas tran ar find v(above) at=$&tr
      meas tran br find v(below) at=$&tr
      meas tran ac find v(above) at=$&tc
      meas tran bc find v(below) at=$&tc
      let reset_ok = (ar gt half) and (br gt half)
      let inside = (ac lt half) and (bc lt half)
      let check_ok = (inside eq (1 - off))
      let tm_errors = tm_errors + (1 - reset_ok) + (1 - check_ok)
    else
      let tm_errors = tm_errors + 2
    end
    let k = k + 1
  end

  * D, P0 and P1 at the end of each sequence: 1 ns before the tester's next start
  let j = 0
  while j lt 6
    if j lt 5
      let jn = j + 2
      meas tran tnext when v(start)=$&half rise=$&jn
      let tread = tnext - 1e-9
    else
      let tread = tend - 1e-9
    end
    meas tran dn find v(done) at=$&tread
    meas tran p0 find v(pass_pol0) at=$&tread
    meas tran p1 find v(pass_pol1) at=$&tread
    let expect = 1 - (j - 2*floor(j/2))
    let tm_errors = tm_errors + (dn lt half) + ((p0 gt half) ne expect) + ((p1 gt half) ne expect)
    let j = j + 1
  end
  echo "tm_errors = $&tm_errors"
end
.endc
.end
