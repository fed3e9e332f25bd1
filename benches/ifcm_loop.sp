* ifcm_loop.sp  IF common-mode loop opened at the amplifier's input: loop gain and margin
*
* The mixer's top-level wiring (ip/zanda_mixer.sp) with one change: the common-mode
* sense (ifcm) and the error amplifier's input (ifcmg) are separate nets, joined for DC
* through 1 GH and driven for AC through 1 F, so that T = -v(ifcm)/v(ifcmg). The loop
* block's supply comes through the ammeter Vicm. Test mode, pol 1, zero RF, mid code:
* the operating point of the tester's sweeps (the LO is static, so AC runs around a DC
* point); the IF load is the 2 kohm || 2 pF of every bench.
.include $ROOT/ip/zanda_mixer.sp

.subckt zm_openloop vcc vdd12 vss rfp rfn rfcm lop lon ifp ifn iref en tm pol strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 thhp thhn thlp thln above below ifcm ifcmg vccm
XLen  en     enh     vss  vcc vdd12 vss zm_lvlup
XLtm  tm     tmr     vcc  vcc vdd12 vss zm_lvlup
XLpol pol    polh    vcc  vcc vdd12 vss zm_lvlup
XLstb strobe strobeh vcc  vcc vdd12 vss zm_lvlup
XLt5  trim5  trimh5  vcc  vcc vdd12 vss zm_lvlup
XLt4  trim4  trimh4  vcc  vcc vdd12 vss zm_lvlup
XLt3  trim3  trimh3  vcc  vcc vdd12 vss zm_lvlup
XLt2  trim2  trimh2  vcc  vcc vdd12 vss zm_lvlup
XLt1  trim1  trimh1  vcc  vcc vdd12 vss zm_lvlup
XLt0  trim0  trimh0  vcc  vcc vdd12 vss zm_lvlup
Xctl  tmr enh tmh vcc vss zm_ctl
Xbias iref enh tmh tail emid t1 t2 ifp ifn tcmp rfcm itrim icm tcm vcasq vbp vcc vss
+ zm_bias
Xrfcm rfp rfn rfcm vls enh vcc vss zm_rfcm
Xtrim dxp dxn xp xn itrim enh trimh5 trimh4 trimh3 trimh2 trimh1 trimh0 vcc vss zm_trim
Xcore rfp rfn dxp dxn emid vls xp xn tail loqp loqn qp qn ifnp ifnn vcc vss zm_core
Xcasc qp qn ifnp ifnn vcasq vbp vcc vss zm_casc
Xlo   lop lon loqp loqn t1 t2 ltop tmh polh enh vcc vss zm_lolim
Xbuf  ifnp ifnn ifp ifn enh vcc vss zm_ifbuf
Xifcm ifnp ifnn ifcm ifcmg vbp icm tcm enh vccm vss zm_ifcm
Xpdc  tail emid qp qn rfcm ltop enh vcc vss zm_pdc
Xcmp  ifp ifn thhp thhn thlp thln polh strobeh tmh tcmp above below vcc vdd12 vss zm_wcomp
.ends zm_openloop

* supplies; reference as in benches/pins.inc, a PMOS mirror on its own supply
Vcc   vcc   0 {vdd}
Vdd12 vdd12 0 {vdd12}
Vicm  vcc   vccm 0
Vref  vref  0 {vdd}
Irefi rgi   0 100u
XMri  rgi  rgi vref vref sg13_hv_pmos w=40u l=2u ng=4
XMro  iref rgi vref vref sg13_hv_pmos w=40u l=2u ng=4
Cpin  iref  0 3p
Rload ifp ifn 2k
Cload ifp ifn 2p

* test mode at zero RF, mid code, LO pins open; the idle levels' transient start of
* benches/pins.inc does not apply to an AC run (its dc values count)
.param powered = 1
.include $ROOT/benches/ctl_test.inc
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50

* the loop opened at the amplifier's input
Lbrk  ifcm  ifcmg 1g
Cinj  inj   ifcmg 1
Vinj  inj   0 dc 0 ac 1

XDUT vcc vdd12 0 rfp rfn rfcm lop lon ifp ifn iref en tm pol strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 thhp thhn thlp thln above below ifcm ifcmg vccm
+ zm_openloop

.control
set num_threads=1
save v(ifcm) v(ifcmg) i(Vicm)
op
let icm_ua = i(Vicm)*1e6
echo "ifcm_supply_ua = $&icm_ua"
ac dec 40 1e4 1e10
let h = v(ifcm)/v(ifcmg)
let tdb = db(h)
* T = -h is real and positive at low frequency, so its continuous phase starts at 0
let tph = cph(-h)*180/pi
meas ac t0_db find tdb at=1e4
echo "ifcm_dc_gain_db = $&t0_db"

* a margin only for negative feedback at DC (T real and positive there); a positive
* one has none, and a crossover exists only where the loop has gain
let tre = real(-h)
meas ac t0_re find tre at=1e4
if t0_re le 0
  echo "ifcm_pm_deg = 0"
end
if t0_re gt 0
  if t0_db gt 0
    meas ac f_unity find frequency when tdb=0 cross=1
    meas ac ph_unity find tph when tdb=0 cross=1
    let pm = 180 + ph_unity
    let f_mhz = f_unity/1e6
    echo "ifcm_unity_mhz = $&f_mhz"
    echo "ifcm_pm_deg = $&pm"
  end
end
.endc
.end
