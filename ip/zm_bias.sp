*-------------------------------------------------------------------------------
* zm_bias.sp  rsil-referenced bias, gate lines and power-down
*-------------------------------------------------------------------------------
* Every output current but the bleed gate's is iref*R_rppd/R_rsil times a ratio, so a
* drop across rsil carried by it is flat; the bleed gate (below) and the trim reference
* take part or all of theirs from a direct copy of iref. Sinks are 10u/0.5u units of 62.5 uA at tt.
* iref is opened in power-down.
.subckt zm_bias iref enh tmh tail emid t1 t2 tbp tbn tcmp trep itrim vcasq vbp
+ vcc vss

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

* bleed gate: three currents into four PMOS units; the bleed devices are 32 units (Vov
* ~0.2 V). The IF nodes' drop below vcc rose 0.11 V from 3.0 to 3.6 V (the tail sinks'
* VDS, 0.31 against 0.74 V) and 0.12 V from -40 to 85 C with a bleed of rsil-referenced
* units alone, so the top of the swing had no room at 3.0 V, -40 C while the followers'
* VCE reached 1.48 V at 3.6 V, 85 C (design notes 74, 75). The three parts:
* - a unit of the ng line (rsil-referenced, as before), now a fifth of it;
* - (vcc - VSG - VGS)/R through rppd and an NMOS diode: grows with the supply;
* - a direct copy of iref (as the trim reference): I*RL follows rsil, +0.31 %/K, so it
*   lifts the IF nodes more at 85 C than at -40 C.
* IF drop at the operating point (ss, mid code) against the first bleed: 0.821 against
* 0.762 V at -40 C, 3.0 V; 0.930 against 0.875 V at -40 C, 3.6 V; 0.984 against 0.991 V
* at 85 C, 3.6 V; 0.892 against 0.880 V at 85 C, 3.0 V; ff, -40 C, 3.6 V: 0.805 against
* 0.766 V. Both parts that iref and vcc feed open in power-down.
XMvb1  vbp  ng   vss vss  sg13_hv_nmos w=1.88u l=0.5u
XRvs   vbp  vbd  vss      rppd w=1u l=266u
XMvbd  vbd  vbd  vbr vss  sg13_hv_nmos w=10u  l=0.5u
XMvbw  vbr  enh  vss vss  sg13_hv_nmos w=4u   l=0.45u
XMvbx  vbp  enh  vb1 vss  sg13_hv_nmos w=4u   l=0.45u
XMvbi  vb1  nref svb vss  sg13_hv_nmos w=11.28u l=1u
XRvb   svb  vss  vss      rppd w=1u l=67u
XMvb2  vbp  vbp  vcc vcc  sg13_hv_pmos w=40u  l=0.5u ng=4
XMvbs  vbp  enh  vcc vcc  sg13_hv_pmos w=4u   l=0.45u
Cw6   vbp  vss  20f
Cw10  vbd  vss  10f
Cw11  vbr  vss  5f
Cw12  vb1  vss  5f
Cw13  svb  vss  5f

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
