*-------------------------------------------------------------
* blk_wcomp.sp  zm_wcomp verdicts, 24 strobes, decision time
*-------------------------------------------------------------
* pol=1 with IF +1.0 V and +0.25 V, then pol=0 with -1.0 V and -0.25 V (IF pins);
* for each: the right window (+-10%), windows 20% high and 20% low, a window of
* +-10 mV (decision time), and windows with one edge 10 mV inside the IF value.
* tm rises at 140 ns, after one strobe at 100 ns with tm = 0 (verdicts must stay 1);
* the first real strobe is 60 ns after tm.
* Verdicts are checked 2 ns before each strobe (both 1) and 25 ns after it,
* against the definition on the pin voltages at the strobe; the sources are scaled
* (IF x 1.0505 for 2 x 50 ohm into 2 k || 188 k, thresholds x 1.0107 for 1 k
* into 93.5 k) so the pin values are the nominal ones.
.option method=gear reltol=1e-4
Vcc vcc 0 {vdd}
V12 vdd12 0 {vdd12}
Vcm cm 0 {vdd-1.7}

* IF: followers of 50 ohm into 2 k || 2 pF; half the difference each side
Vifp ifps cm pwl(
+ 0 0.52525 260n 0.52525 261n 0.52525 360n 0.52525 361n 0.52525 460n 0.52525
+ 461n 0.52525 560n 0.52525 561n 0.52525 660n 0.52525 661n 0.52525 760n 0.52525
+ 761n 0.131312 860n 0.131312 861n 0.131312 960n 0.131312 961n 0.131312 1060n 0.131312
+ 1061n 0.131312 1160n 0.131312 1161n 0.131312 1260n 0.131312 1261n 0.131312 1360n 0.131312
+ 1361n -0.52525 1460n -0.52525 1461n -0.52525 1560n -0.52525 1561n -0.52525 1660n -0.52525
+ 1661n -0.52525 1760n -0.52525 1761n -0.52525 1860n -0.52525 1861n -0.52525 1960n -0.52525
+ 1961n -0.131312 2060n -0.131312 2061n -0.131312 2160n -0.131312 2161n -0.131312 2260n -0.131312
+ 2261n -0.131312 2360n -0.131312 2361n -0.131312 2460n -0.131312 2461n -0.131312 )
Vifn cm ifns pwl(
+ 0 0.52525 260n 0.52525 261n 0.52525 360n 0.52525 361n 0.52525 460n 0.52525
+ 461n 0.52525 560n 0.52525 561n 0.52525 660n 0.52525 661n 0.52525 760n 0.52525
+ 761n 0.131312 860n 0.131312 861n 0.131312 960n 0.131312 961n 0.131312 1060n 0.131312
+ 1061n 0.131312 1160n 0.131312 1161n 0.131312 1260n 0.131312 1261n 0.131312 1360n 0.131312
+ 1361n -0.52525 1460n -0.52525 1461n -0.52525 1560n -0.52525 1561n -0.52525 1660n -0.52525
+ 1661n -0.52525 1760n -0.52525 1761n -0.52525 1860n -0.52525 1861n -0.52525 1960n -0.52525
+ 1961n -0.131312 2060n -0.131312 2061n -0.131312 2160n -0.131312 2161n -0.131312 2260n -0.131312
+ 2261n -0.131312 2360n -0.131312 2361n -0.131312 2460n -0.131312 2461n -0.131312 )
Rifp ifps ifp 50
Rifn ifns ifn 50
Rl ifp ifn 2k
Cl ifp ifn 2p

* thresholds from the tester through 1 kohm, on the IF common mode
Vthhp thhps cm pwl(
+ 0 0.555885 260n 0.555885 261n 0.667062 360n 0.667062 361n 0.444708 460n 0.444708
+ 461n 0.510404 560n 0.510404 561n 0.555885 660n 0.555885 661n 0.500296 760n 0.500296
+ 761n 0.138971 860n 0.138971 861n 0.166765 960n 0.166765 961n 0.111177 1060n 0.111177
+ 1061n 0.131391 1160n 0.131391 1161n 0.138971 1260n 0.138971 1261n 0.121284 1360n 0.121284
+ 1361n 0.555885 1460n 0.555885 1461n 0.667062 1560n 0.667062 1561n 0.444708 1660n 0.444708
+ 1661n 0.510404 1760n 0.510404 1761n 0.555885 1860n 0.555885 1861n 0.500296 1960n 0.500296
+ 1961n 0.138971 2060n 0.138971 2061n 0.166765 2160n 0.166765 2161n 0.111177 2260n 0.111177
+ 2261n 0.131391 2360n 0.131391 2361n 0.138971 2460n 0.138971 2461n 0.121284 )
Vthhn cm thhns pwl(
+ 0 0.555885 260n 0.555885 261n 0.667062 360n 0.667062 361n 0.444708 460n 0.444708
+ 461n 0.510404 560n 0.510404 561n 0.555885 660n 0.555885 661n 0.500296 760n 0.500296
+ 761n 0.138971 860n 0.138971 861n 0.166765 960n 0.166765 961n 0.111177 1060n 0.111177
+ 1061n 0.131391 1160n 0.131391 1161n 0.138971 1260n 0.138971 1261n 0.121284 1360n 0.121284
+ 1361n 0.555885 1460n 0.555885 1461n 0.667062 1560n 0.667062 1561n 0.444708 1660n 0.444708
+ 1661n 0.510404 1760n 0.510404 1761n 0.555885 1860n 0.555885 1861n 0.500296 1960n 0.500296
+ 1961n 0.138971 2060n 0.138971 2061n 0.166765 2160n 0.166765 2161n 0.111177 2260n 0.111177
+ 2261n 0.131391 2360n 0.131391 2361n 0.138971 2460n 0.138971 2461n 0.121284 )
Vthlp thlps cm pwl(
+ 0 0.454815 260n 0.454815 261n 0.545778 360n 0.545778 361n 0.363852 460n 0.363852
+ 461n 0.500296 560n 0.500296 561n 0.510404 660n 0.510404 661n 0.454815 760n 0.454815
+ 761n 0.113704 860n 0.113704 861n 0.136444 960n 0.136444 961n 0.090963 1060n 0.090963
+ 1061n 0.121284 1160n 0.121284 1161n 0.131391 1260n 0.131391 1261n 0.113704 1360n 0.113704
+ 1361n 0.454815 1460n 0.454815 1461n 0.545778 1560n 0.545778 1561n 0.363852 1660n 0.363852
+ 1661n 0.500296 1760n 0.500296 1761n 0.510404 1860n 0.510404 1861n 0.454815 1960n 0.454815
+ 1961n 0.113704 2060n 0.113704 2061n 0.136444 2160n 0.136444 2161n 0.090963 2260n 0.090963
+ 2261n 0.121284 2360n 0.121284 2361n 0.131391 2460n 0.131391 2461n 0.113704 )
Vthln cm thlns pwl(
+ 0 0.454815 260n 0.454815 261n 0.545778 360n 0.545778 361n 0.363852 460n 0.363852
+ 461n 0.500296 560n 0.500296 561n 0.510404 660n 0.510404 661n 0.454815 760n 0.454815
+ 761n 0.113704 860n 0.113704 861n 0.136444 960n 0.136444 961n 0.090963 1060n 0.090963
+ 1061n 0.121284 1160n 0.121284 1161n 0.131391 1260n 0.131391 1261n 0.113704 1360n 0.113704
+ 1361n 0.454815 1460n 0.454815 1461n 0.545778 1560n 0.545778 1561n 0.363852 1660n 0.363852
+ 1661n 0.500296 1760n 0.500296 1761n 0.510404 1860n 0.510404 1861n 0.454815 1960n 0.454815
+ 1961n 0.113704 2060n 0.113704 2061n 0.136444 2160n 0.136444 2161n 0.090963 2260n 0.090963
+ 2261n 0.121284 2360n 0.121284 2361n 0.131391 2460n 0.131391 2461n 0.113704 )
Rthhp thhps thhp 1k
Rthhn thhns thhn 1k
Rthlp thlps thlp 1k
Rthln thlns thln 1k

* 1.2 V controls through 100 ohm, 200 ps edges, into the real level shifters
Vtm tms 0 pwl(0 0 140n 0 140.2n {vdd12})
Vpol pols 0 pwl(0 {vdd12} 1360n {vdd12} 1360.2n 0)
Vstb stbs 0 pulse(0 {vdd12} 99.4n 200p 200p 30n 100n)
Rtm tms tm 100
Rpol pols pol 100
Rstb stbs stb 100
* (on their own vcc source, so the comparator's current is measured alone)
Vccl vccl 0 {vdd}
XLtm tm tmh vccl vdd12 0 zm_lvlup
XLpol pol polh vccl vdd12 0 zm_lvlup
XLstb stb strobeh vccl vdd12 0 zm_lvlup

* bias block stand-in: 0.3 mA sunk from tcmp while tm = 1
Itcmp tcmp 0 pwl(0 0 140n 0 140.2n 0.3m)

XC ifp ifn thhp thhn thlp thln polh strobeh tmh tcmp above below vcc vdd12 0 zm_wcomp
* loads: the sequencer's inputs and wire
Cla above 0 20f
Clb below 0 20f

.control
set num_threads=1
tran 0.1n 2560n 0 0.2n
* intended verdicts (the windows' design), checked too
compose expa values 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1
compose expb values 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0
meas tran v12_v find v(vdd12) at=1n
meas tran vcc_v find v(vcc) at=1n
let vh = vcc_v/2
let vh12 = v12_v/2
let n = 0
* tm = 0: both verdicts 1, strobe or not; supply and pin currents (leakage)
meas tran a0 find v(above) at=125n
meas tran b0 find v(below) at=125n
if (a0/v12_v lt 0.9) | (b0/v12_v lt 0.9)
  let n = n + 1
  echo "verdicts not 1 with tm = 0"
end
meas tran ioff avg i(Vcc) from=20n to=95n
meas tran ioff12 avg i(V12) from=20n to=95n
meas tran ipin0 avg i(Vcm) from=20n to=95n
let ileak_tm0_na = -(ioff + ioff12)*1e9
let ipin_tm0_na = -ipin0*1e9
* bias settled: tcmp within 10 mV of its value at the first strobe
meas tran vtc find v(tcmp) at=198n
let vtc10 = vtc + 10m
meas tran ttc when v(tcmp)=vtc10 fall=1 from=140n
let t_bias_ns = ttc*1e9 - 140
* input resistance: the six pins near the common mode, all to abot
meas tran ipin1 avg i(Vcm) from=180n to=198n
meas tran vcmv find v(cm) at=190n
let rin_kohm = 6*vcmv/(-ipin1)/1e3
let k = 0
let tdec = 0
while k lt 24
  let ts = 200e-9 + k*100e-9
  let tpre = ts - 2e-9
  let tpost = ts + 25e-9
  meas tran a0 find v(above) at=$&tpre
  meas tran b0 find v(below) at=$&tpre
  meas tran a1 find v(above) at=$&tpost
  meas tran b1 find v(below) at=$&tpost
  meas tran vifp find v(ifp) at=$&ts
  meas tran vifn find v(ifn) at=$&ts
  meas tran vthhp find v(thhp) at=$&ts
  meas tran vthhn find v(thhn) at=$&ts
  meas tran vthlp find v(thlp) at=$&ts
  meas tran vthln find v(thln) at=$&ts
  let vif = vifp - vifn
  let vth = vthhp - vthhn
  let vtl = vthlp - vthln
  meas tran vpl find v(polh) at=$&ts
  let sg = 2*(vpl gt vh) - 1
  let trua = (sg*vif gt vth)
  let trub = (sg*vif lt vtl)
  let ra0 = a0/v12_v
  let rb0 = b0/v12_v
  let ra1 = a1/v12_v
  let rb1 = b1/v12_v
  if ra0 lt 0.9
    let n = n + 1
  end
  if rb0 lt 0.9
    let n = n + 1
  end
  if abs(ra1 - trua) gt 0.5
    let n = n + 1
    echo "wrong above at strobe $&k"
  end
  if abs(rb1 - trub) gt 0.5
    let n = n + 1
    echo "wrong below at strobe $&k"
  end
  if (abs(trua - expa[k]) gt 0.5) | (abs(trub - expb[k]) gt 0.5)
    let n = n + 1
    echo "bench: pin values miss the window design at strobe $&k"
  end
  let mh = (sg*vif - vth)*1e3
  let ml = (sg*vif - vtl)*1e3
  echo "strobe $&k: above $&ra1 below $&rb1, IF-TH $&mh mV, IF-TL $&ml mV"
  let k = k + 1
end
* decision time at 10 mV overdrive (strobes 3, 9, 15, 21: window +-10 mV, both verdicts fall)
foreach k 3 9 15 21
  let ts = 200e-9 + $k*100e-9 - 2e-9
  meas tran tstb when v(strobeh)=vh rise=1 from=$&ts
  meas tran tda when v(above)=vh12 fall=1 from=$&ts
  meas tran tdb when v(below)=vh12 fall=1 from=$&ts
  let da = tda - tstb
  let db = tdb - tstb
  if da gt tdec
    let tdec = da
  end
  if db gt tdec
    let tdec = db
  end
end
let t_dec_ns = tdec*1e9
meas tran itm avg i(Vcc) from=180n to=198n
meas tran itm12 avg i(V12) from=180n to=198n
let i12_tm_ua = -itm12*1e6
let icc_tm_ma = -itm*1e3
echo "errors = $&n"
echo "t_dec_ns = $&t_dec_ns"
echo "icc_tm_ma = $&icc_tm_ma"
echo "i12_tm_ua = $&i12_tm_ua"
echo "ileak_tm0_na = $&ileak_tm0_na"
echo "ipin_tm0_na = $&ipin_tm0_na"
echo "t_bias_ns = $&t_bias_ns"
echo "rin_kohm = $&rin_kohm"
.endc
.end
