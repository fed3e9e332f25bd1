*-------------------------------------------------------------------------------
* zm_bias.sp  rsil-referenced bias, gate lines and power-down
*-------------------------------------------------------------------------------
* Every output current is iref*R_rppd/R_rsil times a ratio, so a drop across rsil
* carried by it is flat, but for the trim reference and the IF loop's reference, which
* are direct copies of iref. Sinks are 10u/0.5u units of 62.5 uA at tt.
* iref is opened in power-down.
.subckt zm_bias iref enh tmh tail emid t1 t2 tbp tbn tcmp trep itrim icm tcm vcasq
+ vbp vcc vss

* control complements
XMIe  enb  enh  vcc  vcc  sg13_hv_pmos w=2u   l=0.45u
XMIen enb  enh  vss  vss  sg13_hv_nmos w=1u   l=0.45u
XMIt  tmb  tmh  vcc  vcc  sg13_hv_pmos w=2u   l=0.45u
XMItn tmb  tmh  vss  vss  sg13_hv_nmos w=1u   l=0.45u

* reference input, opened while en is low: the pin draws leakage only and rises to its
* source's compliance; nref, the gate of every iref copy, is held at vss.
* transmission gate: its PMOS conducts once enr falls, before the loaded enh clears nref.
* enr: a complement of its own with a low trip (4u NMOS); on enb, this load delayed
* the ng line's shutdown (limiter stage 2 at 1.45 V)
XMIr  enr  enh  vcc  vcc  sg13_hv_pmos w=2u   l=0.45u
XMIrn enr  enh  vss  vss  sg13_hv_nmos w=4u   l=0.45u
XMrs  iref enh  nref vss  sg13_hv_nmos w=10u  l=0.45u
XMrsp iref enr  nref vcc  sg13_hv_pmos w=10u  l=0.45u
XMrz  nref enr  vss  vss  sg13_hv_nmos w=2u   l=0.45u
Cw0   iref vss  10f
Cw17  enr  vss  5f

* start-up: from 100 uA alone nref (150 um2 of gates) came up ~6 ns late at ss_cold and
* the diode-top header's 2 mA lifted rfcm through the clamp (wake 61 ns). s keeps its
* power-down precharge until nref passes XMsn's VT, well below nref's level; until then
* w is low and XMk1/XMk2 charge nref at about 1 mA. No static current.
XMsp  s    enh  vcc  vcc  sg13_hv_pmos w=1u   l=2u
XMsn  s    nref vss  vss  sg13_hv_nmos w=4u   l=0.5u
XMwp  w    s    vcc  vcc  sg13_hv_pmos w=2u   l=0.45u
XMwn  w    s    vss  vss  sg13_hv_nmos w=1u   l=0.45u
XMk1  k1   enr  vcc  vcc  sg13_hv_pmos w=10u  l=0.45u
XMk2  nref w    k1   vcc  sg13_hv_pmos w=10u  l=0.45u
Cw14  s    vss  3f
Cw15  w    vss  3f
Cw16  k1   vss  5f

* V/R branch: 0.5 V across rppd sets the gate, 0.5 V across rsil copies it
* wide devices keep VGS near threshold, so the VGS error stays small
XM1   nref nref sref vss  sg13_hv_nmos w=40u  l=1u  ng=4
XR1   sref vss  vss       rppd w=1u l=18.9u
XM2   d2   nref s2   vss  sg13_hv_nmos w=80u  l=1u  ng=8
* M2's branch opens too: npg is pulled to vcc in power-down
XM2s  npg  enh  d2   vss  sg13_hv_nmos w=20u  l=0.45u ng=2
XR2   s2   vss  vss       rsil w=0.5u l=192u
Cw1   nref vss  20f
Cw2   s2   vss  10f

* PMOS mirror: 200 uA in, 0.5 mA to the NMOS gate line
XMP1  npg  npg  vcc  vcc  sg13_hv_pmos w=40u  l=0.5u ng=4
XMP2  ng   npg  vcc  vcc  sg13_hv_pmos w=100u l=0.5u ng=10
XMPs  npg  enh  vcc  vcc  sg13_hv_pmos w=4u   l=0.45u
Cw3   npg  vss  30f

* NMOS gate line: 8 units carry 0.5 mA, so the line (about 200 units) slews in ~10 ns
XMD   ng   ng   vss  vss  sg13_hv_nmos w=80u  l=0.5u ng=8
XMNs  ng   enb  vss  vss  sg13_hv_nmos w=10u  l=0.45u
Cw4   ng   vss  200f

* tail sinks (units of 62.5 uA); single devices where headroom binds (tail, emid)
XMtail tail ng  vss  vss  sg13_hv_nmos w=640u l=0.5u ng=64
XMemid emid ng  vss  vss  sg13_hv_nmos w=320u l=0.5u ng=32
XMt1   t1   ng  vss  vss  sg13_hv_nmos w=160u l=0.5u ng=16
XMt2   t2   ng  vss  vss  sg13_hv_nmos w=320u l=0.5u ng=32
* follower sinks, 2 mA a side (32 units): the followers swing +-0.47 mA into the
* 2 kohm load and the comparator's chains, and at 1 mA their VBE bent the test-mode
* transfer by 0.56 % of full scale at ss_hot. Their drains sit near vcc in power-down,
* so a series switch stops the leakage of the off devices at 85 C.
XMtbp  tbp  ng  sbp  vss  sg13_hv_nmos w=320u l=0.5u ng=32
XMtbn  tbn  ng  sbn  vss  sg13_hv_nmos w=320u l=0.5u ng=32
XMsbp  sbp  enh vss  vss  sg13_hv_nmos w=160u l=0.45u ng=16
XMsbn  sbn  enh vss  vss  sg13_hv_nmos w=160u l=0.45u ng=16
XMtrep trep ng  vss  vss  sg13_hv_nmos w=40u  l=0.5u ng=4

* comparator sink, gate passed only in test mode
XMgc1  gcmp tmh ng   vss  sg13_hv_nmos w=4u   l=0.45u
XMgc2  gcmp tmb vss  vss  sg13_hv_nmos w=2u   l=0.45u
XMtcmp tcmp gcmp vss vss  sg13_hv_nmos w=50u  l=0.5u ng=5
Cw5   gcmp vss  10f

* bleed gate: driven by the IF common-mode loop (zm_ifcm). Held at vss in power-down,
* so the bleed wakes fully on and the IF nodes come down to their level from vcc as the
* loop lifts the gate; from vcc the bleed lagged the quad and the IF nodes fell 0.6 V
* below their level on wake (follower VCE 1.466 V at ss, 3.6 V, 85 C).
XMvbs  vbp  enb  vss vss  sg13_hv_nmos w=4u   l=0.45u
Cw6   vbp  vss  20f

* IF common-mode loop: its reference's start (a direct copy of iref, 40 uA) and its
* amplifier's tail (8 units, 0.5 mA: the bleed gates slew about 2 V on wake)
XM4    it4  nref st4 vss  sg13_hv_nmos w=16u  l=1u  ng=4
XR4    st4  vss  vss      rppd w=1u l=47.25u
XM4s   icm  enh  it4 vss  sg13_hv_nmos w=8u   l=0.45u ng=2
XMtcm  tcm  ng   vss vss  sg13_hv_nmos w=80u  l=0.5u ng=8

* cascode gate: flat drop of 0.25 mA across rsil
XMch   hc   enbc vcc vcc  sg13_hv_pmos w=40u  l=0.45u ng=4
XRc    hc   vcasq vss     rsil w=0.5u l=148u
XMcs   vcasq ng  vss vss  sg13_hv_nmos w=40u  l=0.5u ng=4
XMcd   vcasq enbc vss vss sg13_hv_nmos w=10u  l=0.45u
* 2 kohm x 3.3 pF: the cascodes open over about 7 ns, so the quad's collectors charge
* slowly and the IF nodes (no common-mode capacitor) do not dip on wake
XCcq   vcasq vss          cap_cmim w=40u l=40u
Cw7   vcasq vss  20f

* cascode gate enable: enbc = nand(enh, enh delayed by about 3 ns), with the same delay
* as the LO tops in zm_lolim, because an open cascode over a quad that is still off lifts
* its collectors about 2 V above its emitters. On power-down enbc rises with enh alone.
XMcn1  enbc enh  enc vss  sg13_hv_nmos w=4u   l=0.45u
XMcn2  enc  endc vss vss  sg13_hv_nmos w=4u   l=0.45u
XMcp1  enbc enh  vcc vcc  sg13_hv_pmos w=4u   l=0.45u
XMcp2  enbc endc vcc vcc  sg13_hv_pmos w=2u   l=0.45u
XRcd   enh  endc vss      rppd w=0.5u l=77u
XCcd   endc vss           cap_cmim w=8u l=8u
XMcz   endc enb  vss vss  sg13_hv_nmos w=2u   l=0.45u
Cw8   enbc vss  10f
Cw9   enc  vss  2f

* trim reference: a direct copy of iref (40 uA), not rsil-referenced; 40 uA so that
* the DAC's gate lines slew within about 15 ns of en
XM3    it3  nref st3 vss  sg13_hv_nmos w=16u  l=1u  ng=4
XR3    st3  vss  vss      rppd w=1u l=47.25u
XM3s   itrim enh it3 vss  sg13_hv_nmos w=8u   l=0.45u ng=2
.ends zm_bias
