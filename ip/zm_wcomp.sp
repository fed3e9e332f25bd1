*-------------------------------------------------------------
* zm_wcomp.sp  clocked window comparator for test mode
*-------------------------------------------------------------
* above = 1 when pol*(ifp-ifn) > thhp-thhn; below = 1 when pol*(ifp-ifn) < thlp-thln.
* Both read 1 while strobeh is low and until a latch resolves (R9): a latch in
* reset, or one that never resolves (no strobe, no bias), reads "outside".
* Path: rppd attenuators (1/6, to abot) -> polarity swap -> two differential-
* difference preamps (PMOS pairs, rppd loads) -> PMOS-input StrongARM latches
* fed from the bias mirror and clocked by strobeh.tmh -> decode -> vdd12 outputs.
* Bias: a diode PMOS on tcmp takes the bias block's 0.3 mA sink; preamp tails
* are 1/10 of it (30 uA), latch tails 4/10 (120 uA, only while evaluating).
.subckt zm_wcomp ifp ifn thhp thhn thlp thln polh strobeh tmh tcmp above below
+ vcc vdd12 vss

*---- control (vcc level, HV gates) ---------------------------
XMC3 polb polh vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMC4 polb polh vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
* clock = strobeh AND tmh: tmh=0 holds both latches in reset (verdicts 1)
XMC5 ckn1 strobeh ckm vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMC6 ckm tmh vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMC7 ckn1 strobeh vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMC8 ckn1 tmh vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMC9 ck ckn1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMC10 ck ckn1 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
* ckb: low = evaluate; drives two tail switches and eight reset gates
XMC11 ckb ck vss vss sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMC12 ckb ck vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u

*---- bias: diode on the 0.3 mA sink, tails 30 uA ------------
* unit 10u/2u (VSG 1.23-1.31 V at 30 uA): long, so the tails track at any CM
XMB0 tcmp tcmp vcc vcc sg13_hv_pmos w=100u l=2u ng=10 ad=20p as=20p pd=110u ps=110u
* tmh=0: tcmp pulled to vcc, every mirror hard off
XMB1 tcmp tmh vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u

*---- attenuators: 5 units over 1, each unit rppd 1u x 60u (15.6 k) ----
* Rin = 94 kohm per input; the same unit everywhere, so every ratio is 1/6
* input switches, one per attenuator so the ratios stay matched: with tmh low the
* attenuators would tie the IF outputs to the threshold pins (15 uA in power-down).
* Transmission gates, because an NMOS alone barely conducts at a 2.1 V input.
XSWI tmsb tmh  vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XSWJ tmsb tmh  vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XSW1  ifp   tmh  ifps   vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.3p as=3.4p pd=12.9u ps=20.7u
XSP1  ifp   tmsb ifps   vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=4.6p as=6.8p pd=24.9u ps=40.7u
XSW2  ifn   tmh  ifns   vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.3p as=3.4p pd=12.9u ps=20.7u
XSP2  ifn   tmsb ifns   vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=4.6p as=6.8p pd=24.9u ps=40.7u
XSW3  thhp  tmh  thhps  vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.3p as=3.4p pd=12.9u ps=20.7u
XSP3  thhp  tmsb thhps  vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=4.6p as=6.8p pd=24.9u ps=40.7u
XSW4  thhn  tmh  thhns  vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.3p as=3.4p pd=12.9u ps=20.7u
XSP4  thhn  tmsb thhns  vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=4.6p as=6.8p pd=24.9u ps=40.7u
XSW5  thlp  tmh  thlps  vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.3p as=3.4p pd=12.9u ps=20.7u
XSP5  thlp  tmsb thlps  vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=4.6p as=6.8p pd=24.9u ps=40.7u
XSW6  thln  tmh  thlns  vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.3p as=3.4p pd=12.9u ps=20.7u
XSP6  thln  tmsb thlns  vcc sg13_hv_pmos w=20u l=0.45u ng=2 ad=4.6p as=6.8p pd=24.9u ps=40.7u
XRA1 ifps ra1 vss rppd w=1u l=60u
XRA2 ra1 ra2 vss rppd w=1u l=60u
XRA3 ra2 ra3 vss rppd w=1u l=60u
XRA4 ra3 ra4 vss rppd w=1u l=60u
XRA5 ra4 ifpa vss rppd w=1u l=60u
XRA6 ifpa abot vss rppd w=1u l=60u
XRB1 ifns rb1 vss rppd w=1u l=60u
XRB2 rb1 rb2 vss rppd w=1u l=60u
XRB3 rb2 rb3 vss rppd w=1u l=60u
XRB4 rb3 rb4 vss rppd w=1u l=60u
XRB5 rb4 ifna vss rppd w=1u l=60u
XRB6 ifna abot vss rppd w=1u l=60u
XRC1 thhps rc1 vss rppd w=1u l=60u
XRC2 rc1 rc2 vss rppd w=1u l=60u
XRC3 rc2 rc3 vss rppd w=1u l=60u
XRC4 rc3 rc4 vss rppd w=1u l=60u
XRC5 rc4 thhpa vss rppd w=1u l=60u
XRC6 thhpa abot vss rppd w=1u l=60u
XRD1 thhns rd1 vss rppd w=1u l=60u
XRD2 rd1 rd2 vss rppd w=1u l=60u
XRD3 rd2 rd3 vss rppd w=1u l=60u
XRD4 rd3 rd4 vss rppd w=1u l=60u
XRD5 rd4 thhna vss rppd w=1u l=60u
XRD6 thhna abot vss rppd w=1u l=60u
XRE1 thlps re1 vss rppd w=1u l=60u
XRE2 re1 re2 vss rppd w=1u l=60u
XRE3 re2 re3 vss rppd w=1u l=60u
XRE4 re3 re4 vss rppd w=1u l=60u
XRE5 re4 thlpa vss rppd w=1u l=60u
XRE6 thlpa abot vss rppd w=1u l=60u
XRF1 thlns rf1 vss rppd w=1u l=60u
XRF2 rf1 rf2 vss rppd w=1u l=60u
XRF3 rf2 rf3 vss rppd w=1u l=60u
XRF4 rf3 rf4 vss rppd w=1u l=60u
XRF5 rf4 thlna vss rppd w=1u l=60u
XRF6 thlna abot vss rppd w=1u l=60u
* common foot: opens with tmh=0 (no current from the pins); its drop is common mode
XMS0 abot tmh vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=6p as=6p pd=30u ps=30u

*---- polarity swap on the attenuated IF (<= 0.45 V: NMOS passes) ----
XMS1 ia polh ifpa vss sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMS2 ib polh ifna vss sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMS3 ia polb ifna vss sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMS4 ib polb ifpa vss sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u

*---- preamp H: (ia-ib) against (thhpa-thhna) ------------------
* pairs 16u/2u, VSG 1.5 V at 15 uA (well on vcc): stay unsaturated for 0.22 V of
* input (1.32 V / 6); identical pairs, so at the decision point they cancel exactly.
* Wells on vcc: a well on the pair's own source floats with tmh=0 and the
* operating point fails at ss_cold.
XMH0 sha tcmp vcc vcc sg13_hv_pmos w=10u l=2u ad=4p as=4p pd=21u ps=21u
XMH1 hn ia sha vcc sg13_hv_pmos w=16u l=2u ng=2 ad=3.2p as=6.4p pd=17u ps=34u
XMH2 hp ib sha vcc sg13_hv_pmos w=16u l=2u ng=2 ad=3.2p as=6.4p pd=17u ps=34u
XMH3 shb tcmp vcc vcc sg13_hv_pmos w=10u l=2u ad=4p as=4p pd=21u ps=21u
XMH4 hp thhpa shb vcc sg13_hv_pmos w=16u l=2u ng=2 ad=3.2p as=6.4p pd=17u ps=34u
XMH5 hn thhna shb vcc sg13_hv_pmos w=16u l=2u ng=2 ad=3.2p as=6.4p pd=17u ps=34u
* loads: one attenuator unit each, 30 uA -> 0.47 V CM (PMOS drains stay saturated)
XRH1 hp vss vss rppd w=1u l=60u
XRH2 hn vss vss rppd w=1u l=60u

*---- preamp L: (ia-ib) against (thlpa-thlna) ------------------
XML0 sla tcmp vcc vcc sg13_hv_pmos w=10u l=2u ad=4p as=4p pd=21u ps=21u
XML1 ln ia sla vcc sg13_hv_pmos w=16u l=2u ng=2 ad=3.2p as=6.4p pd=17u ps=34u
XML2 lp ib sla vcc sg13_hv_pmos w=16u l=2u ng=2 ad=3.2p as=6.4p pd=17u ps=34u
XML3 slb tcmp vcc vcc sg13_hv_pmos w=10u l=2u ad=4p as=4p pd=21u ps=21u
XML4 lp thlpa slb vcc sg13_hv_pmos w=16u l=2u ng=2 ad=3.2p as=6.4p pd=17u ps=34u
XML5 ln thlna slb vcc sg13_hv_pmos w=16u l=2u ng=2 ad=3.2p as=6.4p pd=17u ps=34u
XRL1 lp vss vss rppd w=1u l=60u
XRL2 ln vss vss rppd w=1u l=60u

*---- latch H: PMOS-input StrongARM, reset low ----------------
* hp > hn (IF above TH): XKH2 (gate hn) wins, qh2 -> vcc, qh1 -> 0
* tail current from the mirror (4 units, 120 uA): no bias, no decision
XKH0 tha tcmp vcc vcc sg13_hv_pmos w=40u l=2u ng=4 ad=8p as=8p pd=44u ps=44u
XKH9 thb ckb tha vcc sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XKH1 dh1 hp thb vcc sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XKH2 dh2 hn thb vcc sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XKH3 qh1 qh2 dh1 vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XKH4 qh2 qh1 dh2 vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XKH5 qh1 qh2 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XKH6 qh2 qh1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XKH7 qh1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XKH8 qh2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XKHa dh1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XKHb dh2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u

*---- latch L: lp > ln (IF above TL): ql2 -> vcc ---------------
XKL0 tla tcmp vcc vcc sg13_hv_pmos w=40u l=2u ng=4 ad=8p as=8p pd=44u ps=44u
XKL9 tlb ckb tla vcc sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XKL1 dl1 lp tlb vcc sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XKL2 dl2 ln tlb vcc sg13_hv_pmos w=4u l=0.45u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XKL3 ql1 ql2 dl1 vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XKL4 ql2 ql1 dl2 vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XKL5 ql1 ql2 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XKL6 ql2 ql1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XKL7 ql1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XKL8 ql2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XKLa dl1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XKLb dl2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u

*---- decode -----------------------------------------------------
* one equal inverter on each latch node (no load imbalance, no offset)
XDH1 qh1b qh1 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDH2 qh1b qh1 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XDH3 qh2b qh2 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDH4 qh2b qh2 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XDL1 ql1b ql1 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDL2 ql1b ql1 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XDL3 ql2b ql2 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDL4 ql2b ql2 vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
* second inverters, so the latch nodes themselves see one equal gate each
XDH9 qh2c qh2b vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDHc qh2c qh2b vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XDL9 ql1c ql1b vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDLc ql1c ql1b vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
* "inside" only when resolved: inh = qh1.!qh2 = NOR(qh1b, qh2c), inl = ql2.!ql1 = NOR(ql2b, ql1c)
XDH5 inh qh1b vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDH6 inh qh2c vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDH7 dhm qh1b vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDH8 inh qh2c dhm vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDL5 inl ql2b vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDL6 inl ql1c vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.2p as=0.2p pd=1.8u ps=1.8u
XDL7 dlm ql2b vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XDL8 inl ql1c dlm vcc sg13_hv_pmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u
* outputs on vdd12: HV inverters (gate swings 0/vcc), above = NOT inh
* PMOS wide: only vdd12 of gate drive (1.08 V at ss_cold)
XOH1 above inh vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XOH2 above inh vdd12 vdd12 sg13_hv_pmos w=6u l=0.45u ad=2.4p as=2.4p pd=12.8u ps=12.8u
XOL1 below inl vss vss sg13_hv_nmos w=1u l=0.45u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XOL2 below inl vdd12 vdd12 sg13_hv_pmos w=6u l=0.45u ad=2.4p as=2.4p pd=12.8u ps=12.8u

*---- wires ------------------------------------------------------
Cw2 polb vss 10f   $ est. wire
Cw3 ckn1 vss 3f    $ est. wire
Cw4 ckm vss 1f     $ est. wire
Cw5 ck vss 5f      $ est. wire
Cw6 ckb vss 20f    $ est. wire
Cw7 tcmp vss 20f   $ est. wire
Cw8 abot vss 20f   $ est. wire
Cw9 ifpa vss 5f    $ est. wire
Cw10 ifna vss 5f   $ est. wire
Cw11 thhpa vss 5f  $ est. wire
Cw12 thhna vss 5f  $ est. wire
Cw13 thlpa vss 5f  $ est. wire
Cw14 thlna vss 5f  $ est. wire
Cw15 ia vss 10f    $ est. wire
Cw16 ib vss 10f    $ est. wire
Cw17 sha vss 5f    $ est. wire
Cw18 shb vss 5f    $ est. wire
Cw19 sla vss 5f    $ est. wire
Cw20 slb vss 5f    $ est. wire
Cw21 hp vss 10f    $ est. wire
Cw22 hn vss 10f    $ est. wire
Cw23 lp vss 10f    $ est. wire
Cw24 ln vss 10f    $ est. wire
Cw25 tha vss 5f    $ est. wire
Cw26 thb vss 5f    $ est. wire
Cw27 dh1 vss 3f    $ est. wire
Cw28 dh2 vss 3f    $ est. wire
Cw29 qh1 vss 5f    $ est. wire
Cw30 qh2 vss 5f    $ est. wire
Cw31 tla vss 5f    $ est. wire
Cw32 tlb vss 5f    $ est. wire
Cw33 dl1 vss 3f    $ est. wire
Cw34 dl2 vss 3f    $ est. wire
Cw35 ql1 vss 5f    $ est. wire
Cw36 ql2 vss 5f    $ est. wire
Cw37 qh1b vss 3f   $ est. wire
Cw38 qh2b vss 3f   $ est. wire
Cw39 ql1b vss 3f   $ est. wire
Cw40 ql2b vss 3f   $ est. wire
Cw41 dhm vss 1f    $ est. wire
Cw42 dlm vss 1f    $ est. wire
Cw43 inh vss 5f    $ est. wire
Cw69 qh2c vss 2f   $ est. wire
Cw70 ql1c vss 2f   $ est. wire
Cw44 inl vss 5f    $ est. wire
Cw45 ra1 vss 2f    $ est. wire
Cw46 ra2 vss 2f    $ est. wire
Cw47 ra3 vss 2f    $ est. wire
Cw48 ra4 vss 2f    $ est. wire
Cw49 rb1 vss 2f    $ est. wire
Cw50 rb2 vss 2f    $ est. wire
Cw51 rb3 vss 2f    $ est. wire
Cw52 rb4 vss 2f    $ est. wire
Cw53 rc1 vss 2f    $ est. wire
Cw54 rc2 vss 2f    $ est. wire
Cw55 rc3 vss 2f    $ est. wire
Cw56 rc4 vss 2f    $ est. wire
Cw57 rd1 vss 2f    $ est. wire
Cw58 rd2 vss 2f    $ est. wire
Cw59 rd3 vss 2f    $ est. wire
Cw60 rd4 vss 2f    $ est. wire
Cw61 re1 vss 2f    $ est. wire
Cw62 re2 vss 2f    $ est. wire
Cw63 re3 vss 2f    $ est. wire
Cw64 re4 vss 2f    $ est. wire
Cw65 rf1 vss 2f    $ est. wire
Cw66 rf2 vss 2f    $ est. wire
Cw67 rf3 vss 2f    $ est. wire
Cw68 rf4 vss 2f    $ est. wire
.ends zm_wcomp
