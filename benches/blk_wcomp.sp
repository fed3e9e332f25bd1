*-------------------------------------------------------------
* blk_wcomp.sp  zm_wcomp verdicts, 24 strobes, decision time
*-------------------------------------------------------------
* pol=1 with IF +1.0 V and +0.25 V, then pol=0 with -1.0 V and -0.25 V (IF pins);
* for each: the right window (+-10%), windows 20% high and 20% low, a window of
* +-10 mV (decision time), and windows with one edge 10 mV inside the IF value.
* tm rises at 140 ns, after one strobe at 100 ns with tm = 0 (verdicts must stay 1);
* the first real strobe is 60 ns after tm.
* Verdicts are checked 2 ns before each strobe (both 1) and 25 ns after it,
* against the definition on the pin voltages at the strobe. The IF sources are
* scaled by 1.025 for 2 x 25 ohm into 2 k, so the pin values are the nominal ones
* within the few mV that the summing chains draw through the source resistances.
.option method=gear reltol=1e-4
Vcc vcc 0 {vdd}
V12 vdd12 0 {vdd12}
Vcm cm 0 {vdd-1.7}

* IF: followers of 25 ohm into 2 k || 2 pF; half the difference each side
Vifp ifps cm pwl(
+ 0 0.5125 260n 0.5125 261n 0.5125 360n 0.5125 361n 0.5125 460n 0.5125
+ 461n 0.5125 560n 0.5125 561n 0.5125 660n 0.5125 661n 0.5125 760n 0.5125
+ 761n 0.128125 860n 0.128125 861n 0.128125 960n 0.128125 961n 0.128125 1060n 0.128125
+ 1061n 0.128125 1160n 0.128125 1161n 0.128125 1260n 0.128125 1261n 0.128125 1360n 0.128125
+ 1361n -0.5125 1460n -0.5125 1461n -0.5125 1560n -0.5125 1561n -0.5125 1660n -0.5125
+ 1661n -0.5125 1760n -0.5125 1761n -0.5125 1860n -0.5125 1861n -0.5125 1960n -0.5125
+ 1961n -0.128125 2060n -0.128125 2061n -0.128125 2160n -0.128125 2161n -0.128125 2260n -0.128125
+ 2261n -0.128125 2360n -0.128125 2361n -0.128125 2460n -0.128125 2461n -0.128125 )
Vifn cm ifns pwl(
+ 0 0.5125 260n 0.5125 261n 0.5125 360n 0.5125 361n 0.5125 460n 0.5125
+ 461n 0.5125 560n 0.5125 561n 0.5125 660n 0.5125 661n 0.5125 760n 0.5125
+ 761n 0.128125 860n 0.128125 861n 0.128125 960n 0.128125 961n 0.128125 1060n 0.128125
+ 1061n 0.128125 1160n 0.128125 1161n 0.128125 1260n 0.128125 1261n 0.128125 1360n 0.128125
+ 1361n -0.5125 1460n -0.5125 1461n -0.5125 1560n -0.5125 1561n -0.5125 1660n -0.5125
+ 1661n -0.5125 1760n -0.5125 1761n -0.5125 1860n -0.5125 1861n -0.5125 1960n -0.5125
+ 1961n -0.128125 2060n -0.128125 2061n -0.128125 2160n -0.128125 2161n -0.128125 2260n -0.128125
+ 2261n -0.128125 2360n -0.128125 2361n -0.128125 2460n -0.128125 2461n -0.128125 )
Rifp ifps ifp 25
Rifn ifns ifn 25
Rl ifp ifn 2k
Cl ifp ifn 2p

* thresholds from the tester through 50 ohm, on the IF common mode
Vthhp thhps cm pwl(
+ 0 0.55 260n 0.55 261n 0.66 360n 0.66 361n 0.44 460n 0.44
+ 461n 0.505 560n 0.505 561n 0.55 660n 0.55 661n 0.495 760n 0.495
+ 761n 0.1375 860n 0.1375 861n 0.165 960n 0.165 961n 0.11 1060n 0.11
+ 1061n 0.13 1160n 0.13 1161n 0.1375 1260n 0.1375 1261n 0.12 1360n 0.12
+ 1361n 0.55 1460n 0.55 1461n 0.66 1560n 0.66 1561n 0.44 1660n 0.44
+ 1661n 0.505 1760n 0.505 1761n 0.55 1860n 0.55 1861n 0.495 1960n 0.495
+ 1961n 0.1375 2060n 0.1375 2061n 0.165 2160n 0.165 2161n 0.11 2260n 0.11
+ 2261n 0.13 2360n 0.13 2361n 0.1375 2460n 0.1375 2461n 0.12 )
Vthhn cm thhns pwl(
+ 0 0.55 260n 0.55 261n 0.66 360n 0.66 361n 0.44 460n 0.44
+ 461n 0.505 560n 0.505 561n 0.55 660n 0.55 661n 0.495 760n 0.495
+ 761n 0.1375 860n 0.1375 861n 0.165 960n 0.165 961n 0.11 1060n 0.11
+ 1061n 0.13 1160n 0.13 1161n 0.1375 1260n 0.1375 1261n 0.12 1360n 0.12
+ 1361n 0.55 1460n 0.55 1461n 0.66 1560n 0.66 1561n 0.44 1660n 0.44
+ 1661n 0.505 1760n 0.505 1761n 0.55 1860n 0.55 1861n 0.495 1960n 0.495
+ 1961n 0.1375 2060n 0.1375 2061n 0.165 2160n 0.165 2161n 0.11 2260n 0.11
+ 2261n 0.13 2360n 0.13 2361n 0.1375 2460n 0.1375 2461n 0.12 )
Vthlp thlps cm pwl(
+ 0 0.45 260n 0.45 261n 0.54 360n 0.54 361n 0.36 460n 0.36
+ 461n 0.495 560n 0.495 561n 0.505 660n 0.505 661n 0.45 760n 0.45
+ 761n 0.1125 860n 0.1125 861n 0.135 960n 0.135 961n 0.09 1060n 0.09
+ 1061n 0.12 1160n 0.12 1161n 0.13 1260n 0.13 1261n 0.1125 1360n 0.1125
+ 1361n 0.45 1460n 0.45 1461n 0.54 1560n 0.54 1561n 0.36 1660n 0.36
+ 1661n 0.495 1760n 0.495 1761n 0.505 1860n 0.505 1861n 0.45 1960n 0.45
+ 1961n 0.1125 2060n 0.1125 2061n 0.135 2160n 0.135 2161n 0.09 2260n 0.09
+ 2261n 0.12 2360n 0.12 2361n 0.13 2460n 0.13 2461n 0.1125 )
Vthln cm thlns pwl(
+ 0 0.45 260n 0.45 261n 0.54 360n 0.54 361n 0.36 460n 0.36
+ 461n 0.495 560n 0.495 561n 0.505 660n 0.505 661n 0.45 760n 0.45
+ 761n 0.1125 860n 0.1125 861n 0.135 960n 0.135 961n 0.09 1060n 0.09
+ 1061n 0.12 1160n 0.12 1161n 0.13 1260n 0.13 1261n 0.1125 1360n 0.1125
+ 1361n 0.45 1460n 0.45 1461n 0.54 1560n 0.54 1561n 0.36 1660n 0.36
+ 1661n 0.495 1760n 0.495 1761n 0.505 1860n 0.505 1861n 0.45 1960n 0.45
+ 1961n 0.1125 2060n 0.1125 2061n 0.135 2160n 0.135 2161n 0.09 2260n 0.09
+ 2261n 0.12 2360n 0.12 2361n 0.13 2460n 0.13 2461n 0.1125 )
Rthhp thhps thhp 50
Rthhn thhns thhn 50
Rthlp thlps thlp 50
Rthln thlns thln 50

* 1.2 V controls through 100 ohm, 200 ps edges, into the real level shifters
Vtm tms 0 pwl(0 0 140n 0 140.2n {vdd12})
Vpol pols 0 pwl(0 {vdd12} 1360n {vdd12} 1360.2n 0)
Vstb stbs 0 pulse(0 {vdd12} 99.4n 200p 200p 30n 100n)
Rtm tms tm 100
Rpol pols pol 100
Rstb stbs stb 100
* (on their own vcc source, so the comparator's current is measured alone)
Vccl vccl 0 {vdd}
XLtm tm tmh vccl vccl vdd12 0 zm_lvlup
XLpol pol polh vccl vccl vdd12 0 zm_lvlup
XLstb stb strobeh vccl vccl vdd12 0 zm_lvlup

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
.endc
.end
