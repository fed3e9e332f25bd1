*-------------------------------------------------------------------------------
* zanda_mixer.sp  top level of the mixer, wires only
*-------------------------------------------------------------------------------
.subckt zanda_mixer vcc vdd12 vss rfp rfn rfcm lop lon ifp ifn iref en tm pol strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 thhp thhn thlp thln above below

* control levels, 1.2 V to vcc; en's shifter reads 0 without vdd12, and every other
* control acts only through enh (test mode is gated by it)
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

* bias; the follower sinks sit on ifp/ifn and the replica sink on rfcm
Xbias iref enh tmh tail emid t1 t2 ifp ifn tcmp rfcm itrim icm tcm vcasq vbp vcc vss
+ zm_bias

* signal path: the drawn core between its schematic neighbours
Xrfcm rfp rfn rfcm vls enh vcc vss zm_rfcm
Xtrim dxp dxn xp xn itrim enh trimh5 trimh4 trimh3 trimh2 trimh1 trimh0 vcc vss zm_trim
Xcore rfp rfn dxp dxn emid vls xp xn tail loqp loqn qp qn ifnp ifnn vcc vss zm_core
Xcasc qp qn ifnp ifnn vcasq vbp vcc vss zm_casc
Xlo   lop lon loqp loqn t1 t2 ltop tmh polh enh vcc vss zm_lolim
Xbuf  ifnp ifnn ifp ifn enh vcc vss zm_ifbuf
Xifcm ifnp ifnn ifcm ifcm vbp icm tcm enh vcc vss zm_ifcm
Xpdc  tail emid qp qn rfcm ltop enh vcc vss zm_pdc

* test-mode window comparator
Xcmp  ifp ifn thhp thhn thlp thln polh strobeh tmh tcmp above below vcc vdd12 vss zm_wcomp
.ends zanda_mixer
