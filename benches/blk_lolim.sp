LO limiter block bench
*-------------------------------------------------------------
* blk_lolim.sp  LO limiter: swing, test mode, power-down
*-------------------------------------------------------------
.option method=gear reltol=1e-4

*---- supply and controls -------------------------------------
* 0-20 ns limiting, 20 ns test mode with polh=1, 28 ns polh=0, 36 ns power-down
Vcc   vcc 0 {vdd}
Venh  enh  0 dc 0 pwl(0 {vdd} 36n {vdd} 36.1n 0)
Vtmh  tmh  0 dc 0 pwl(0 0 20n 0 20.1n {vdd})
Vpolh polh 0 dc 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)
Ven   en   0 dc 0 pwl(0 1 36n 1 36.2n 0)

*---- bias-block sinks (ideal, scale as rppd/rsil) ------------
* The knee (0.1 V) stands for the sinks' compliance, so no tail is pulled below vss.
.param kt1 = '(rsh_rppd/260)/(rsh_rsil/7)'
Bt1  t1  0 I = '1m*kt1*(1+170e-6*(temper-27))/(1+3100e-6*(temper-27)+0.3e-6*(temper-27)**2)*v(en)*tanh(max(v(t1),0)/0.1)'
Bt2  t2  0 I = '2m*kt1*(1+170e-6*(temper-27))/(1+3100e-6*(temper-27)+0.3e-6*(temper-27)**2)*v(en)*tanh(max(v(t2),0)/0.1)'

*---- LO source: 2 x 50 ohm, 0.4 V differential peak EMF -----
* 2 pF coupling: the input bias recharges it on wake-up with tau = 3.5 kohm x 2 Cc.
Vlop slp 0 dc 0 sin(0  0.2 2.44g)
Vlon sln 0 dc 0 sin(0 -0.2 2.44g)
Rsp  slp slp2 50
Rsn  sln sln2 50
Ccp  slp2 lop 2p
Ccn  sln2 lon 2p
* pin forcing for the power-down checks (open in the transient)
Vfp  pfp 0 0
Rfp  pfp lop 1e12
Rfn  pfp lon 1e12

*---- device under test ---------------------------------------
X1 lop lon loqp loqn t1 t2 top2 tmh polh enh vcc 0 zm_lolim

*---- quad load: 4 x npn13G2 Nx=2, 2 x 2 mA, 30 fF wires -------
Vqc  qc 0 {vdd-1.3}
XQA  qc loqp ea 0 npn13G2 Nx=2
XQB  qc loqn ea 0 npn13G2 Nx=2
XQC  qc loqn eb 0 npn13G2 Nx=2
XQD  qc loqp eb 0 npn13G2 Nx=2
Bea  ea 0 I = '2m*v(en)*tanh(max(v(ea),0)/0.1)'
Beb  eb 0 I = '2m*v(en)*tanh(max(v(eb),0)/0.1)'
Cwp  loqp 0 30f
Cwn  loqn 0 30f

.control
set num_threads=1
tran 2p 50n 0 2p

let vd   = v(loqp) - v(loqn)
let vd1  = v(x1.o1p) - v(x1.o1n)
let top1 = v(x1.top1) - v(vcc)
let top2 = v(top2) - v(vcc)
let bias = v(x1.bias) - v(vcc)
let ivcc = -i(Vcc)

* limiting
meas tran vdpp  pp  vd   from=5n to=20n
meas tran vd1pp pp  vd1  from=5n to=20n
meas tran t2rel avg top2 from=5n to=20n
meas tran t1rel avg top1 from=5n to=20n
meas tran bsrel avg bias from=5n to=20n
meas tran t1min min v(t1) from=5n to=20n
meas tran t2min min v(t2) from=5n to=20n
meas tran iact  avg ivcc from=5n to=20n
let swing  = vdpp/2
let swing1 = vd1pp/2
let lo20 = -0.6*swing
let hi80 =  0.6*swing
meas tran tr trig vd val=lo20 td=10.01n rise=1 targ vd val=hi80 td=10.01n rise=1
meas tran tf trig vd val=hi80 td=10.01n fall=1 targ vd val=lo20 td=10.01n fall=1

* test mode
meas tran tmp   avg vd from=24n to=28n
meas tran tmppp pp  vd from=24n to=28n
meas tran tmn   avg vd from=32n to=36n
meas tran tmnpp pp  vd from=32n to=36n
let ripple = 100*max(tmppp/abs(tmp), tmnpp/abs(tmn))

* VCE and VCB over the limiter HBTs
let vce1 = v(x1.o1n) - v(t1)
let vce2 = v(x1.o1p) - v(t1)
let vce5 = v(loqn) - v(t2)
let vce6 = v(loqp) - v(t2)
let vcb1 = v(x1.o1n) - v(lop)
let vcb2 = v(x1.o1p) - v(lon)
let vcb3 = v(x1.o1n) - v(x1.sp)
let vcb4 = v(x1.o1p) - v(x1.sn)
let vcb5 = v(loqn) - v(x1.o1p)
let vcb6 = v(loqp) - v(x1.o1n)
let vcemax = 0
let vcbmax = -10
let vcbmin = 10
let pdvce = 0
* pdvce covers the power-down edge at 36 ns and the state after it
foreach vv vce1 vce2 vce5 vce6
  meas tran m1 max $vv from=2n to=36n
  meas tran m2 min $vv from=2n to=36n
  meas tran m3 max $vv from=36n to=50n
  meas tran m4 min $vv from=36n to=50n
  let vcemax = max(vcemax, max(m1, -m2))
  let pdvce  = max(pdvce, max(m3, -m4))
end
foreach vv vcb1 vcb2 vcb3 vcb4 vcb5 vcb6
  meas tran m1 max $vv from=2n to=36n
  meas tran m2 min $vv from=2n to=36n
  let vcbmax = max(vcbmax, m1)
  let vcbmin = min(vcbmin, m2)
end

let trps = tr*1e12
let tfps = tf*1e12
let iactm = iact*1e3
echo "swing_v = $&swing"
echo "swing1_v = $&swing1"
echo "tr_ps = $&trps"
echo "tf_ps = $&tfps"
echo "top1_rel_v = $&t1rel"
echo "top2_rel_v = $&t2rel"
echo "bias_rel_v = $&bsrel"
echo "t1_min_v = $&t1min"
echo "t2_min_v = $&t2min"
echo "iact_ma = $&iactm"
echo "tm_pol1_v = $&tmp"
echo "tm_pol0_v = $&tmn"
echo "tm_ripple_pct = $&ripple"
echo "vce_active_v = $&vcemax"
echo "vcb_max_v = $&vcbmax"
echo "vcb_min_v = $&vcbmin"

* power-down, static: pins at their own bias, then forced to 0
op
let ipdn = -i(Vcc)*1e9
let pdop = max(max(abs(v(x1.o1n)-v(t1)), abs(v(x1.o1p)-v(t1))), max(abs(v(loqn)-v(t2)), abs(v(loqp)-v(t2))))
alter Rfp = 1
alter Rfn = 1
op
let ipdn0 = -i(Vcc)*1e9
let pdop0 = max(max(abs(v(x1.o1n)-v(t1)), abs(v(x1.o1p)-v(t1))), max(abs(v(loqn)-v(t2)), abs(v(loqp)-v(t2))))
let pdvce = max(tran1.pdvce, max(op1.pdop, pdop0))
echo "vce_pd_v = $&pdvce"
echo "vce_pd_tran_v = $&tran1.pdvce"
echo "ipd_na = $&op1.ipdn"
echo "ipd_pins0_na = $&ipdn0"

* wake-up from power-down, LO running
alter Rfp = 1e12
alter Rfn = 1e12
alter @Venh[pwl]  = [ 0 0 1n 0 1.1n $&v(vcc) ]
alter @Ven[pwl]   = [ 0 0 1n 0 1.2n 1 ]
alter @Vtmh[pwl]  = [ 0 0 1n 0 ]
alter @Vpolh[pwl] = [ 0 $&v(vcc) 1n $&v(vcc) ]
tran 5p 150n 0 5p
let vd   = v(loqp) - v(loqn)
let top2 = v(top2) - v(vcc)
let bias = v(x1.bias) - v(vcc)
let lvl2 = tran1.t2rel - 0.01
let lvlb = tran1.bsrel - 0.01
let lvld = 0.9*tran1.swing
meas tran twt2 when top2=lvl2 rise=1
meas tran twb  when bias=lvlb rise=1
meas tran twlo when vd=lvld rise=1
let twt2n = (twt2 - 1n)*1e9
let twbn  = (twb - 1n)*1e9
let twlon = (twlo - 1n)*1e9
echo "wake_top2_ns = $&twt2n"
echo "wake_bias_ns = $&twbn"
echo "wake_lo_ns = $&twlon"
.endc
.end
