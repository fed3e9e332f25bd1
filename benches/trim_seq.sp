* trim_seq.sp  the tester's trim search with zm_seq holding test mode
*
* First the reference: the DC search of trim_search.inc, with the tester's own en, tm
* and pol sources as the DC benches have them (ctl_test.inc). Then the same successive
* approximation from power-up in one transient, with zm_seq (rtl/zm_seq.sv in Icarus
* through d_cosim, build/sim/zm_seq.vvp from make cosim) driving tm, pol and strobe:
* the tester raises hold with hold_pol = 1 and keeps the trim code, the RF source and
* its voltmeter. Each trial sets the code, forces 0, +200 and -200 mV (source EMF, as
* the DC search) for t_level each and reads ifp - ifn as the mean of the time points in
* the level's last t_read; the run pauses at each step (stop, alter, resume), and the
* tester's altered sources reach the pins through 1 ns edges (1 kohm, 1 pF). At the
* code found, the zero-RF output at hold_pol 1 and at hold_pol 0.
* Prints trim_code (the reference), trim_code_seq, codes_agree (1 or 0), seq_trials,
* v0_pol0_mv and v0_pol1_mv; each trial's bow and the last choice's margin as echo lines.
* Icarus runs once in an ngspice process, so zm_seq enters the circuit only after the
* DC search's resets (with_seq = 1), and nothing resets after it.
.param with_seq = 0
.include $ROOT/benches/pins.inc

* RF: the tester's source EMF vx through 1 ns edges, differential on rfcm through 50 ohm
* a side (as dc_tester.inc, whose vx the DC search sweeps)
Vx    vxs   0 dc 0
Rxf   vxs   vx 1k
Cxf   vx    0 1p
Erfp  srp   rfcm vx 0 0.5
Rsp   srp   rfp 50
Erfn  srn   rfcm vx 0 -0.5
Rsn   srn   rfn 50

.if (with_seq == 0)
* the reference: en, tm and pol high from the tester, trim at trim_code
.include $ROOT/benches/ctl_test.inc
.else
* the tester: en at 10 ns, LO pins open, trim pins altered by the search (1 ns edges)
Ven   en    0 pwl(0 0 10n 0 10.2n {vdd12})
Vt5   ts5   0 dc 0
Vt4   ts4   0 dc 0
Vt3   ts3   0 dc 0
Vt2   ts2   0 dc 0
Vt1   ts1   0 dc 0
Vt0   ts0   0 dc 0
Rt5   ts5   trim5 1k
Rt4   ts4   trim4 1k
Rt3   ts3   trim3 1k
Rt2   ts2   trim2 1k
Rt1   ts1   trim1 1k
Rt0   ts0   trim0 1k
Ct5   trim5 0 1p
Ct4   trim4 0 1p
Ct3   trim3 0 1p
Ct2   trim2 0 1p
Ct1   trim1 0 1p
Ct0   trim0 0 1p
Rlp   lop   0 1g
Rln   lon   0 1g
.include $ROOT/benches/idle_th.inc

* zm_seq: clock, reset released at 20 ns, no start, hold from power-up, settle 0; its
* ports in the wrapper's order (benches/zm_seq_cosim.sv)
Vclk  clk   0 pulse(0 {vdd12} 9.9n 0.2n 0.2n 9.8n 20n)
Vrst  rst_n 0 pwl(0 0 20n 0 20.2n {vdd12})
Vsta  start 0 0
Vhold hold  0 dc {vdd12}
Vhpol hold_pol 0 dc {vdd12}
Vset  set0  0 0
Atst  [clk rst_n start hold hold_pol set0 set0 set0 set0 set0 set0 set0 set0]
+     [dclk drst dstart dhold dhpol ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] logic_in
Avrd  [above below] [dabove dbelow] logic_in
Aseq  [dclk drst dstart dhold dhpol ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dabove dbelow]
+     [dtm dpol dstrobe dpass_pol0 dpass_pol1 ddone] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/zm_seq.vvp"] delay=10p
.model logic_in adc_bridge in_low={vdd12/2} in_high={vdd12/2} rise_delay=10p fall_delay=10p
Adrv  [dtm dpol dstrobe] [tmd pold strobed] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd12} t_rise=0.2n t_fall=0.2n
Rtm   tmd     tm     50
Rpol  pold    pol    50
Rstb  strobed strobe 50
.endif

.control
set num_threads=1
* the reference, at 27 C and 3.3 V
.include $ROOT/benches/trim_search.inc
set code_dc = $code
set margin_dc = none
if ($hi_known eq 1) and ($code gt 0)
  let margin = (abs($bow_hi) - abs($bow_lo))*1e6
  set margin_dc = "$&margin"
end

* the same search through zm_seq, at 27 C and 3.3 V, in one transient that pauses at the
* end of each level (the first trial from 100 ns): the tester reads it and sets the next.
* 200 ns a level: after a step the IF output settles with a time constant near 11 ns
* (17-39 uV left at 100 ns, under 0.5 uV at 150 ns; tt, a 300 ns trial run).
* Vectors made before the transient stay in the DC plots, so they are made after it.
alterparam with_seq = 1
reset
option temp = 27
* XSPICE devices lower trtol to 1 for the whole circuit; keep the others' step control
set xtrtol=7
save v(ifp) v(ifn)
stop when time = 100n
tran 1n 4.8u 0 uic
let t_next = 100e-9
let t_level = 200e-9
let t_read = 10e-9

* phase 0: successive approximation; 1: the next code's trial; 2: readout; 3: done
set code = 0
set bit = 32
set bow_lo = 0
set bow_hi = 0
set hi_known = 0
set margin_seq = none
let phase = 0
let trials = 0
while phase lt 3
  if phase eq 0
    let trial = $code + $bit
  else
    if phase eq 1
      let trial = $code + 1
    else
      let trial = $code
    end
  end
  set trial_text = "$&trial"
  let k = 5
  while k ge 0
    let vb = (floor(trial/2^k) - 2*floor(trial/2^(k+1)))*1.2
    set k_text = "$&k"
    set vb_text = "$&vb"
    alter vt$k_text dc = $vb_text
    let k = k - 1
  end
  if phase eq 2
    * zero RF at hold_pol 1, then 0
    alter vx dc = 0
    let m = 0
    while m lt 2
      if m eq 1
        alter vhpol dc = 0
      end
      let t_next = t_next + t_level
      delete all
      stop when time = $&t_next
      resume
      let in_read = time ge (t_next - t_read)
      let vm = mean((v(ifp) - v(ifn))*in_read)/mean(in_read)
      if m eq 0
        let v0_pol1_mv = vm*1e3
      else
        let v0_pol0_mv = vm*1e3
      end
      let m = m + 1
    end
    let phase = 3
  else
    * 0, +200 mV, -200 mV
    let m = 0
    while m lt 3
      let lv = 0.2*(m eq 1) - 0.2*(m eq 2)
      set lv_text = "$&lv"
      alter vx dc = $lv_text
      let t_next = t_next + t_level
      delete all
      stop when time = $&t_next
      resume
      let in_read = time ge (t_next - t_read)
      let vm = mean((v(ifp) - v(ifn))*in_read)/mean(in_read)
      if m eq 0
        let v_zero = vm
      end
      if m eq 1
        let v_pos = vm
      end
      if m eq 2
        let v_neg = vm
      end
      let m = m + 1
    end
    let bow = v_pos + v_neg - 2*v_zero
    let trials = trials + 1
    echo "seq trial $trial_text bow $&bow"
    if phase eq 0
      if bow lt 0
        set code = $trial_text
        set bow_lo = "$&bow"
        set hi_known = 0
      else
        if $bit eq 1
          set bow_hi = "$&bow"
          set hi_known = 1
        end
      end
      let half = floor($bit/2)
      set bit = "$&half"
      if $bit eq 0
        let next = $code + 1
        let phase = 2
        if ($hi_known eq 0) and (next le 63)
          let phase = 1
        end
      end
    else
      set bow_hi = "$&bow"
      set hi_known = 1
      let phase = 2
    end
    * the nearer of the code found and the next one, as trim_search.inc
    if (phase eq 2) and ($hi_known eq 1) and ($code gt 0)
      let margin = (abs($bow_hi) - abs($bow_lo))*1e6
      set margin_seq = "$&margin"
      if abs($bow_hi) lt abs($bow_lo)
        let nearer = $code + 1
        set code = "$&nearer"
      end
    end
  end
end
echo "seq search and readout ended at $&t_next s"
* the last choice, |bow| of the next code less |bow| of the code found, uV (none: no choice)
echo "nearer of two: margin $margin_dc uV (DC), $margin_seq uV (through zm_seq)"

echo "trim_code_seq = $code"
let agree = ($code eq $code_dc)
echo "codes_agree = $&agree"
echo "seq_trials = $&trials"
echo "v0_pol0_mv = $&v0_pol0_mv"
echo "v0_pol1_mv = $&v0_pol1_mv"
.endc
.end
