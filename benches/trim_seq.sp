* trim_seq.sp  the tester's trim search with zm_seq holding test mode
*
* First the reference: the DC search of trim_search.inc, with the tester's own en, tm
* and pol sources as the DC benches have them (ctl_test.inc). Then the same successive
* search from power-up in one transient, with zm_seq (rtl/zm_seq.sv in Icarus through
* d_cosim, build/sim/zm_seq.vvp from make cosim) driving tm, pol and strobe: the tester
* raises hold and keeps hold_pol, the trim code, the RF source and its voltmeter. Each
* reading sets the code, the polarity and the level (source EMF, as the DC search: 0 at
* both polarities in the coarse phase, 0 and +-100 mV at pol 1 in the fine one) for
* t_level and reads ifp - ifn as the mean of the time points in its last t_read; the run
* pauses at each step (stop, alter, resume), and the tester's altered sources reach the
* pins through 1 ns edges (1 kohm, 1 pF). At the code found, the zero-RF output at
* hold_pol 1 and at hold_pol 0.
* Prints trim_code (the reference), trim_code_seq, codes_agree (1 or 0), seq_readings,
* v0_pol0_mv and v0_pol1_mv; each reading's d or bow as echo lines.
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

* the same search through zm_seq, at 27 C and 3.3 V, in one transient that pauses at the
* end of each reading (the first from 100 ns): the tester reads it and sets the next.
* 200 ns a reading: after a step the IF output settles with a time constant near 11 ns
* (17-39 uV left at 100 ns, under 0.5 uV at 150 ns; tt, a 300 ns trial run).
* Vectors made before the transient stay in the DC plots, so they are made after it.
alterparam with_seq = 1
reset
option temp = 27
* XSPICE devices lower trtol to 1 for the whole circuit; keep the others' step control
set xtrtol=7
save v(ifp) v(ifn)
stop when time = 100n
tran 1n 8u 0 uic
let t_next = 100e-9
let t_level = 200e-9
let t_read = 10e-9
let readings = 0

* the readings of a trial, each (code, hold_pol, level); phase 0 coarse, 1 fine, 2 readout
set code = 0
set bit = 32
set probe = 0
set step = 0
set steps = 0
set bow_prev = 0
set bow_last = 0
let phase = 0
while phase lt 3
  if phase eq 0
    let trial = $code + $bit
  else
    let trial = $probe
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
  * phase 0 and 2: zero RF at hold_pol 1 then 0; phase 1: 0, +100, -100 mV at hold_pol 1
  let m = 0
  let m_end = 2 + (phase eq 1)
  while m lt m_end
    let lv = (phase eq 1)*(0.1*(m eq 1) - 0.1*(m eq 2))
    let hp = 1.2*((phase eq 1) or (m eq 0))
    set lv_text = "$&lv"
    set hp_text = "$&hp"
    alter vx dc = $lv_text
    alter vhpol dc = $hp_text
    let t_next = t_next + t_level
    delete all
    stop when time = $&t_next
    resume
    let in_read = time ge (t_next - t_read)
    let vm = mean((v(ifp) - v(ifn))*in_read)/mean(in_read)
    let readings = readings + 1
    if m eq 0
      let r0 = vm
    end
    if m eq 1
      let r1 = vm
    end
    if m eq 2
      let r2 = vm
    end
    let m = m + 1
  end

  if phase eq 0
    let d = r0 - r1
    echo "seq coarse $trial_text d $&d"
    if d gt 0
      set code = $trial_text
    end
    let half = floor($bit/2)
    set bit = "$&half"
    if $bit eq 0
      set probe = $code
      let phase = 1
    end
  else
    if phase eq 1
      let bow = r1 + r2 - 2*r0
      echo "seq fine $probe bow $&bow"
      let dir = 1 - 2*(bow gt 0)
      set dir_text = "$&dir"
      if $step eq 0
        set step = $dir_text
      end
      let next = $probe + $step
      let stop_here = ($steps gt 0) and ($dir_text ne $step)
      let stop_here = stop_here or (next lt 0) or (next gt 63) or ($steps ge 6)
      if stop_here
        set bow_last = "$&bow"
        * the same choice as trim_search.inc
        set code = $probe
        if $steps gt 0
          let back = $probe - $step
          let lower = back
          let bow_lower = $bow_prev
          let bow_upper = $bow_last
          if $step lt 0
            let lower = $probe
            let bow_lower = $bow_last
            let bow_upper = $bow_prev
          end
          let pick = lower + (abs(bow_upper) lt abs(bow_lower) - 10e-6)
          set code = "$&pick"
        end
        set probe = $code
        let phase = 2
      else
        set bow_prev = "$&bow"
        let steps = $steps + 1
        set steps = "$&steps"
        set probe = "$&next"
      end
    else
      let v0_pol1_mv = r0*1e3
      let v0_pol0_mv = r1*1e3
      let phase = 3
    end
  end
end
echo "seq search and readout ended at $&t_next s"

echo "trim_code_seq = $code"
let agree = ($code eq $code_dc)
echo "codes_agree = $&agree"
echo "seq_readings = $&readings"
echo "v0_pol0_mv = $&v0_pol0_mv"
echo "v0_pol1_mv = $&v0_pol1_mv"
.endc
.end
