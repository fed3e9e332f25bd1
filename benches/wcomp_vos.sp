* wcomp_vos.sp  window comparator offset at the IF pins, found by bisection
*
* The IF pins are held at a level L = pol*(ifp-ifn) and both window edges are set
* at L + d; one strobe a step reads the verdicts, and d is bisected separately for
* each edge until above (upper edge) and below (lower edge) change. Offset = the
* edge's pin value at the change less L, so a positive offset needs a higher
* threshold to read "above". Four cases, the IF levels of the test procedure at
* +-200 mV and +100 mV RF: L = +1.0 and +0.5 V at pol = 1, -1.0 and +0.5 V at
* pol = 0. Nine bisection steps over +-30 mV leave 0.12 mV; the pins are read at
* the last one. wcomp_vos_mv is the largest magnitude of the eight; an edge whose
* change lies outside +-30 mV leaves a bracket end unmoved and prints no figure. The run is one sample, so its
* mismatch holds through the search; alter sets the sources between steps.

* supplies; bias block stand-in: 0.3 mA sunk from tcmp
Vcc   vcc   0 {vdd}
V12   vdd12 0 {vdd12}
Vcm   cm    0 {vdd-1.7}
Itcmp tcmp  0 0.3m

* IF: followers of about 25 ohm into 2 k || 2 pF, the source scaled by 1.025 so that
* the pins sit at the level; thresholds through 50 ohm
Vifp  ifps  cm dc 0.5
Vifn  cm    ifns dc 0.5
Rifp  ifps  ifp 25
Rifn  ifns  ifn 25
Rl    ifp   ifn 2k
Cl    ifp   ifn 2p
Vthhp thhps cm dc 0.5
Vthhn cm    thhns dc 0.5
Vthlp thlps cm dc 0.5
Vthln cm    thlns dc 0.5
Rthhp thhps thhp 50
Rthhn thhns thhn 50
Rthlp thlps thlp 50
Rthln thlns thln 50

* 1.2 V controls through the real level shifters; the strobe rises at 1 ns
Vtm   tm    0 {vdd12}
Vpol  pol   0 dc {vdd12}
Vstb  stb   0 pwl(0 0 1n 0 1.2n {vdd12})
XLtm  tm  tmh     vcc vcc vdd12 0 zm_lvlup
XLpol pol polh    vcc vcc vdd12 0 zm_lvlup
XLstb stb strobeh vcc vcc vdd12 0 zm_lvlup

XC ifp ifn thhp thhn thlp thln polh strobeh tmh tcmp above below vcc vdd12 0 zm_wcomp
Cla   above 0 20f
Clb   below 0 20f

.option noinit

.control
set num_threads=1
save v(ifp) v(ifn) v(thhp) v(thhn) v(thlp) v(thln) v(above) v(below) v(vdd12)
* loop state lives in shell variables: each tran makes a new current plot
set worst = 0
set bad = 0
op
let x = v(vdd12)
set v12 = "$&x"
destroy all
set pols = ( 1 1 0 0 )
set levs = ( 1.0 0.5 -1.0 0.5 )
set k = 1
while $k < 5
  set pv = $pols[$k]
  set lv = $levs[$k]
  let vi = (2*$pv - 1)*$lv*1.025/2
  alter vifp dc = $&vi
  alter vifn dc = $&vi
  let vp = $pv*$v12
  alter vpol dc = $&vp
  set hlo = -0.03
  set hhi = 0.03
  set llo = -0.03
  set lhi = 0.03
  set n = 0
  while $n < 9
    let mid = ($hlo + $hhi)/2
    set dhv = "$&mid"
    let mid = ($llo + $lhi)/2
    set dlv = "$&mid"
    let vh = ($lv + $dhv)/2
    let vl = ($lv + $dlv)/2
    alter vthhp dc = $&vh
    alter vthhn dc = $&vh
    alter vthlp dc = $&vl
    alter vthln dc = $&vl
    tran 0.1n 7.5n
    meas tran va find v(above) at=7n
    meas tran vb find v(below) at=7n
    let ra = va/$v12
    let rb = vb/$v12
    if ra gt 0.5
      set hlo = $dhv
    else
      set hhi = $dhv
    end
    if rb gt 0.5
      set lhi = $dlv
    else
      set llo = $dlv
    end
    if $n = 8
      meas tran vip find v(ifp) at=1n
      meas tran vin find v(ifn) at=1n
      meas tran vhp find v(thhp) at=1n
      meas tran vhn find v(thhn) at=1n
      meas tran vlp find v(thlp) at=1n
      meas tran vln find v(thln) at=1n
      let osh = (vhp - vhn - (2*$pv - 1)*(vip - vin))*1e3
      let osl = (vlp - vln - (2*$pv - 1)*(vip - vin))*1e3
      echo "pol $pv level $lv V: upper edge $&osh mV, lower edge $&osl mV"
      let w = max(abs(osh), abs(osl))
      let w = max(w, $worst)
      set worst = "$&w"
      let ends = ($hlo le -0.03) | ($hhi ge 0.03) | ($llo le -0.03) | ($lhi ge 0.03)
      if ends
        let t = $bad + 1
        set bad = "$&t"
      end
    end
    destroy all
    let t = $n + 1
    set n = "$&t"
  end
  let t = $k + 1
  set k = "$&t"
end
if $bad = 0
  echo "wcomp_vos_mv = $worst"
else
  echo "an edge changes outside +-30 mV in $bad cases"
end
.endc
.end
