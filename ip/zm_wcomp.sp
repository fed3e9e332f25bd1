*-------------------------------------------------------------
* zm_wcomp.sp  clocked window comparator for test mode
*-------------------------------------------------------------
* above = 1 when pol*(ifp-ifn) > thhp-thhn; below = 1 when pol*(ifp-ifn) < thlp-thln.
* Both read 1 while strobeh is low and until a latch resolves: a latch in reset,
* or one that never resolves (no strobe, no bias), reads "outside".
* Each window edge is one resistive sum ahead of one PMOS pair:
*   sa = (ia + thn)/2, sb = (ib + thp)/2, sa - sb = (pol*(ifp-ifn) - (thp-thn))/2,
* with ia, ib the IF pins swapped by polh. sa + sb is the mean of the IF and
* threshold common modes whatever the signals, so the pair sees a fixed common
* mode and half the overdrive; it may saturate away from the edge.
* Path: sums -> preamp (gain 15) -> PMOS-input StrongARM latch -> decode -> vdd12.
* Offset at the IF pins, sigma: sums 1.0 mV at a 1 V edge, pair 0.7 mV, latch
* 0.3 mV behind the preamp; 1.7 mV in wcomp_vos (tt, 10 samples).
* Bias: a diode PMOS on tcmp takes the bias block's 0.3 mA sink; 10u/2u is 30 uA.
.subckt zm_wcomp ifp ifn thhp thhn thlp thln polh strobeh tmh tcmp above below
+ vcc vdd12 vss

*---- control (vcc level) ----------------------------------------
XMC1 tmsb tmh vss vss sg13_hv_nmos w=1u l=0.45u
XMC2 tmsb tmh vcc vcc sg13_hv_pmos w=2u l=0.45u
XMC3 polb polh vss vss sg13_hv_nmos w=0.5u l=0.45u
XMC4 polb polh vcc vcc sg13_hv_pmos w=1u l=0.45u
* route gates: gp = polh.tmh, gn = polb.tmh, and their complements
XMG1 gpn tmh ga vss sg13_hv_nmos w=2u l=0.45u
XMG2 ga polh vss vss sg13_hv_nmos w=2u l=0.45u
XMG3 gpn tmh vcc vcc sg13_hv_pmos w=2u l=0.45u
XMG4 gpn polh vcc vcc sg13_hv_pmos w=2u l=0.45u
XMG5 gp gpn vss vss sg13_hv_nmos w=2u l=0.45u
XMG6 gp gpn vcc vcc sg13_hv_pmos w=4u l=0.45u
XMG7 gnn tmh gb vss sg13_hv_nmos w=2u l=0.45u
XMG8 gb polb vss vss sg13_hv_nmos w=2u l=0.45u
XMG9 gnn tmh vcc vcc sg13_hv_pmos w=2u l=0.45u
XMGa gnn polb vcc vcc sg13_hv_pmos w=2u l=0.45u
XMGb gn gnn vss vss sg13_hv_nmos w=2u l=0.45u
XMGc gn gnn vcc vcc sg13_hv_pmos w=4u l=0.45u
* clock = strobeh AND tmh: tmh=0 holds both latches in reset (verdicts 1)
XMC5 ckn1 strobeh ckm vss sg13_hv_nmos w=1u l=0.45u
XMC6 ckm tmh vss vss sg13_hv_nmos w=1u l=0.45u
XMC7 ckn1 strobeh vcc vcc sg13_hv_pmos w=1u l=0.45u
XMC8 ckn1 tmh vcc vcc sg13_hv_pmos w=1u l=0.45u
XMC9 ck ckn1 vss vss sg13_hv_nmos w=1u l=0.45u
XMC10 ck ckn1 vcc vcc sg13_hv_pmos w=2u l=0.45u
* ckb: low = evaluate; drives two tail switches and eight reset gates
XMC11 ckb ck vss vss sg13_hv_nmos w=2u l=0.45u
XMC12 ckb ck vcc vcc sg13_hv_pmos w=4u l=0.45u

*---- bias: diode on the 0.3 mA sink ------------------------------
* unit 10u/2u (VSG 1.23-1.31 V at 30 uA): long, so the tails track at any CM
XMB0 tcmp tcmp vcc vcc sg13_hv_pmos w=100u l=2u ng=10
* tmh=0: tcmp pulled to vcc, every mirror hard off
XMB1 tcmp tmh vcc vcc sg13_hv_pmos w=2u l=0.45u

*---- summing networks ---------------------------------------------
* Branches rppd 4u x 240u (15.6 kohm): wide, because the kit's width draw is absolute
* and a branch's error times the 1 V across a chain is offset (1u x 60u gave 1.9 mV);
* a chain IF pin - sum - threshold pin draws at most 1.2 V / 31 kohm, light enough
* that the IF followers' DC transfer keeps its linearity (7.8 kohm branches cost 0.18 %
* of full scale at ss_hot). The sum node (7.8 kohm, 0.65 pF) settles in about
* 5 ns, but the preamp drains (60 kohm) feed back through the pair's Cgd with about
* 7 ns: allow 40 ns after a large step.
* Every branch has its own transmission gate, all of one size, so the two chains
* of a sum carry equal gate drops; with tmh low no pin has a path to another.
* window edge H
XTH1 ifp gp  xah vss sg13_hv_nmos w=10u l=0.45u ng=2
XTH2 ifp gpn xah vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTH3 ifn gn  xah vss sg13_hv_nmos w=10u l=0.45u ng=2
XTH4 ifn gnn xah vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTH5 ifn gp  xbh vss sg13_hv_nmos w=10u l=0.45u ng=2
XTH6 ifn gpn xbh vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTH7 ifp gn  xbh vss sg13_hv_nmos w=10u l=0.45u ng=2
XTH8 ifp gnn xbh vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTH9 thhn tmh  xch vss sg13_hv_nmos w=10u l=0.45u ng=2
XTHa thhn tmsb xch vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTHb thhp tmh  xdh vss sg13_hv_nmos w=10u l=0.45u ng=2
XTHc thhp tmsb xdh vcc sg13_hv_pmos w=20u l=0.45u ng=2
XRH1 xah sah vss rppd w=4u l=240u
XRH2 xch sah vss rppd w=4u l=240u
XRH3 xbh sbh vss rppd w=4u l=240u
XRH4 xdh sbh vss rppd w=4u l=240u
* window edge L
XTL1 ifp gp  xal vss sg13_hv_nmos w=10u l=0.45u ng=2
XTL2 ifp gpn xal vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTL3 ifn gn  xal vss sg13_hv_nmos w=10u l=0.45u ng=2
XTL4 ifn gnn xal vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTL5 ifn gp  xbl vss sg13_hv_nmos w=10u l=0.45u ng=2
XTL6 ifn gpn xbl vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTL7 ifp gn  xbl vss sg13_hv_nmos w=10u l=0.45u ng=2
XTL8 ifp gnn xbl vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTL9 thln tmh  xcl vss sg13_hv_nmos w=10u l=0.45u ng=2
XTLa thln tmsb xcl vcc sg13_hv_pmos w=20u l=0.45u ng=2
XTLb thlp tmh  xdl vss sg13_hv_nmos w=10u l=0.45u ng=2
XTLc thlp tmsb xdl vcc sg13_hv_pmos w=20u l=0.45u ng=2
XRL1 xal sal vss rppd w=4u l=240u
XRL2 xcl sal vss rppd w=4u l=240u
XRL3 xbl sbl vss rppd w=4u l=240u
XRL4 xdl sbl vss rppd w=4u l=240u
* sums held at vss with tmh low, so the pair gates never float
XMSH1 sah tmsb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMSH2 sbh tmsb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMSL1 sal tmsb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMSL2 sbl tmsb vss vss sg13_hv_nmos w=0.5u l=0.45u

*---- preamp H: sah against sbh ----------------------------------
* pair 192u/1u: kit sigma 0.46 mV a device, and L = 1u halves the beta error of
* the 3 nm length draw (0.5u gave 1.8 mV at the IF pins); 15 uA a side, gm about
* 0.26 mS into 60 kohm: gain 15 and a 0.9 V output common mode for the PMOS latch;
* wells on vcc
XPH0 ph tcmp vcc vcc sg13_hv_pmos w=10u l=2u
XPH1 hn sah ph vcc sg13_hv_pmos w=192u l=1u ng=16
XPH2 hp sbh ph vcc sg13_hv_pmos w=192u l=1u ng=16
XRH5 hp vss vss rppd w=1u l=230u
XRH6 hn vss vss rppd w=1u l=230u

*---- preamp L: sal against sbl ----------------------------------
XPL0 pl tcmp vcc vcc sg13_hv_pmos w=10u l=2u
XPL1 ln sal pl vcc sg13_hv_pmos w=192u l=1u ng=16
XPL2 lp sbl pl vcc sg13_hv_pmos w=192u l=1u ng=16
XRL5 lp vss vss rppd w=1u l=230u
XRL6 ln vss vss rppd w=1u l=230u

*---- latch H: PMOS-input StrongARM, reset low ----------------
* hp > hn (IF above TH): XKH2 (gate hn) wins, qh2 -> vcc, qh1 -> 0
* tail current from the mirror (4 units, 120 uA): no bias, no decision
* inputs 8u/0.5u: 3.2 mV a pair, 0.6 mV at the IF pins behind the preamp
XKH0 tha tcmp vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XKH9 thb ckb tha vcc sg13_hv_pmos w=4u l=0.45u
XKH1 dh1 hp thb vcc sg13_hv_pmos w=8u l=0.5u ng=2
XKH2 dh2 hn thb vcc sg13_hv_pmos w=8u l=0.5u ng=2
XKH3 qh1 qh2 dh1 vcc sg13_hv_pmos w=2u l=0.45u
XKH4 qh2 qh1 dh2 vcc sg13_hv_pmos w=2u l=0.45u
XKH5 qh1 qh2 vss vss sg13_hv_nmos w=1u l=0.45u
XKH6 qh2 qh1 vss vss sg13_hv_nmos w=1u l=0.45u
XKH7 qh1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
XKH8 qh2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
XKHa dh1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
XKHb dh2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u

*---- latch L: lp > ln (IF above TL): ql2 -> vcc ---------------
XKL0 tla tcmp vcc vcc sg13_hv_pmos w=40u l=2u ng=4
XKL9 tlb ckb tla vcc sg13_hv_pmos w=4u l=0.45u
XKL1 dl1 lp tlb vcc sg13_hv_pmos w=8u l=0.5u ng=2
XKL2 dl2 ln tlb vcc sg13_hv_pmos w=8u l=0.5u ng=2
XKL3 ql1 ql2 dl1 vcc sg13_hv_pmos w=2u l=0.45u
XKL4 ql2 ql1 dl2 vcc sg13_hv_pmos w=2u l=0.45u
XKL5 ql1 ql2 vss vss sg13_hv_nmos w=1u l=0.45u
XKL6 ql2 ql1 vss vss sg13_hv_nmos w=1u l=0.45u
XKL7 ql1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
XKL8 ql2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
XKLa dl1 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
XKLb dl2 ckb vss vss sg13_hv_nmos w=0.5u l=0.45u

*---- decode -----------------------------------------------------
* one equal inverter on each latch node (no load imbalance, no offset)
XDH1 qh1b qh1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XDH2 qh1b qh1 vcc vcc sg13_hv_pmos w=1u l=0.45u
XDH3 qh2b qh2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XDH4 qh2b qh2 vcc vcc sg13_hv_pmos w=1u l=0.45u
XDL1 ql1b ql1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XDL2 ql1b ql1 vcc vcc sg13_hv_pmos w=1u l=0.45u
XDL3 ql2b ql2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XDL4 ql2b ql2 vcc vcc sg13_hv_pmos w=1u l=0.45u
* second inverters, so the latch nodes themselves see one equal gate each
XDH9 qh2c qh2b vss vss sg13_hv_nmos w=0.5u l=0.45u
XDHc qh2c qh2b vcc vcc sg13_hv_pmos w=1u l=0.45u
XDL9 ql1c ql1b vss vss sg13_hv_nmos w=0.5u l=0.45u
XDLc ql1c ql1b vcc vcc sg13_hv_pmos w=1u l=0.45u
* "inside" only when resolved: inh = qh1.!qh2 = NOR(qh1b, qh2c), inl = ql2.!ql1 = NOR(ql2b, ql1c)
XDH5 inh qh1b vss vss sg13_hv_nmos w=0.5u l=0.45u
XDH6 inh qh2c vss vss sg13_hv_nmos w=0.5u l=0.45u
XDH7 dhm qh1b vcc vcc sg13_hv_pmos w=2u l=0.45u
XDH8 inh qh2c dhm vcc sg13_hv_pmos w=2u l=0.45u
XDL5 inl ql2b vss vss sg13_hv_nmos w=0.5u l=0.45u
XDL6 inl ql1c vss vss sg13_hv_nmos w=0.5u l=0.45u
XDL7 dlm ql2b vcc vcc sg13_hv_pmos w=2u l=0.45u
XDL8 inl ql1c dlm vcc sg13_hv_pmos w=2u l=0.45u
* outputs on vdd12: HV inverters (gate swings 0/vcc), above = NOT inh
* PMOS wide: only vdd12 of gate drive (1.08 V at ss_cold)
XOH1 above inh vss vss sg13_hv_nmos w=1u l=0.45u
XOH2 above inh vdd12 vdd12 sg13_hv_pmos w=6u l=0.45u
XOL1 below inl vss vss sg13_hv_nmos w=1u l=0.45u
XOL2 below inl vdd12 vdd12 sg13_hv_pmos w=6u l=0.45u

*---- wires ------------------------------------------------------
Cw1  tmsb vss 20f   $ est. wire
Cw2  polb vss 5f    $ est. wire
Cw3  ckn1 vss 3f    $ est. wire
Cw4  ckm vss 1f     $ est. wire
Cw5  ck vss 5f      $ est. wire
Cw6  ckb vss 20f    $ est. wire
Cw7  tcmp vss 20f   $ est. wire
Cw8  gp vss 20f     $ est. wire
Cw9  gpn vss 20f    $ est. wire
Cw10 gn vss 20f     $ est. wire
Cw11 gnn vss 20f    $ est. wire
Cw12 ga vss 1f      $ est. wire
Cw13 gb vss 1f      $ est. wire
Cw14 xah vss 5f     $ est. wire
Cw15 xbh vss 5f     $ est. wire
Cw16 xch vss 5f     $ est. wire
Cw17 xdh vss 5f     $ est. wire
Cw18 xal vss 5f     $ est. wire
Cw19 xbl vss 5f     $ est. wire
Cw20 xcl vss 5f     $ est. wire
Cw21 xdl vss 5f     $ est. wire
Cw22 sah vss 5f     $ est. wire
Cw23 sbh vss 5f     $ est. wire
Cw24 sal vss 5f     $ est. wire
Cw25 sbl vss 5f     $ est. wire
Cw26 ph vss 5f      $ est. wire
Cw27 pl vss 5f      $ est. wire
Cw28 hp vss 10f     $ est. wire
Cw29 hn vss 10f     $ est. wire
Cw30 lp vss 10f     $ est. wire
Cw31 ln vss 10f     $ est. wire
Cw32 tha vss 5f     $ est. wire
Cw33 thb vss 5f     $ est. wire
Cw34 dh1 vss 3f     $ est. wire
Cw35 dh2 vss 3f     $ est. wire
Cw36 qh1 vss 5f     $ est. wire
Cw37 qh2 vss 5f     $ est. wire
Cw38 tla vss 5f     $ est. wire
Cw39 tlb vss 5f     $ est. wire
Cw40 dl1 vss 3f     $ est. wire
Cw41 dl2 vss 3f     $ est. wire
Cw42 ql1 vss 5f     $ est. wire
Cw43 ql2 vss 5f     $ est. wire
Cw44 qh1b vss 3f    $ est. wire
Cw45 qh2b vss 3f    $ est. wire
Cw46 ql1b vss 3f    $ est. wire
Cw47 ql2b vss 3f    $ est. wire
Cw48 qh2c vss 2f    $ est. wire
Cw49 ql1c vss 2f    $ est. wire
Cw50 dhm vss 1f     $ est. wire
Cw51 dlm vss 1f     $ est. wire
Cw52 inh vss 5f     $ est. wire
Cw53 inl vss 5f     $ est. wire
.ends zm_wcomp
