*-------------------------------------------------------------
* zm_lolim.sp  two-stage CML LO limiter
*-------------------------------------------------------------
.subckt zm_lolim lop lon loqp loqn t1 t2 top2 tmh polh enh vcc vss

*---- control logic (sg13_hv, vcc level) ----------------------
* enb = nand(enh, end), end = enh delayed by about 3 ns: on wake the headers open after
* the bias sinks draw their current, so the tops never overshoot towards vcc; on power-down
* enb rises with enh alone. It drives 360 um of header gate (about 0.8 pF) and must shut
* the headers within 0.3 ns.
XMEN  enb  enh  enr  vss  sg13_hv_nmos w=40u l=0.45u ng=4
XMEM  enr  end  vss  vss  sg13_hv_nmos w=40u l=0.45u ng=4
XMEQ  enb  end  vcc  vcc  sg13_hv_pmos w=4u  l=0.45u
XRDL  enh  end  vss  rppd w=0.5u l=77u
XCDL  end  vss  cap_cmim w=8u l=8u
XMDX  enx  enh  vss  vss  sg13_hv_nmos w=1u  l=0.45u
XMDY  enx  enh  vcc  vcc  sg13_hv_pmos w=1u  l=0.45u
XMDZ  end  enx  vss  vss  sg13_hv_nmos w=2u  l=0.45u
XMEP  enb  enh  vcc  vcc  sg13_hv_pmos w=40u l=0.45u ng=4 ad=7.6p  as=10.6p pd=41.52u ps=62.12u
XMPN  polb polh vss  vss  sg13_hv_nmos w=1u  l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMPP  polb polh vcc  vcc  sg13_hv_pmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* gsp = nand(tmh, polh), gsn = nand(tmh, polb)
XMAN1 gsp  tmh  na1  vss  sg13_hv_nmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMAN2 na1  polh vss  vss  sg13_hv_nmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMAP1 gsp  tmh  vcc  vcc  sg13_hv_pmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMAP2 gsp  polh vcc  vcc  sg13_hv_pmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMBN1 gsn  tmh  nb1  vss  sg13_hv_nmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMBN2 nb1  polb vss  vss  sg13_hv_nmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMBP1 gsn  tmh  vcc  vcc  sg13_hv_pmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMBP2 gsn  polb vcc  vcc  sg13_hv_pmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

*---- headers and level drops ---------------------------------
* Headers are wide so that their drop (about 45 mV, not flat) stays small beside the rsil drops.
XMH1  hd1  enb  vcc  vcc  sg13_hv_pmos w=120u l=0.45u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XMH2  hd2  enb  vcc  vcc  sg13_hv_pmos w=240u l=0.45u ng=24 ad=45.6p as=48.6p pd=249u   ps=270u

* stage-1 top: vcc - 1.34 V from the 1 mA of t1
XRT1  hd1  top1 vss  rsil w=1u l=191u
* stage-2 top: vcc - 1.44 V from the 2 mA of t2, tapped at vcc - 1.14 V for the steering high level;
* zm_pdc holds the quad's collectors to the tail until it is up
XRT2A hd2  hs   vss  rsil w=2u l=155u
XRT2B hs   top2 vss  rsil w=2u l=42u

XCT1  top1 vss  cap_cmim w=20u l=20u
XCT2  top2 vss  cap_cmim w=28u l=28u

* power-down clamps
XMC1  top1 enb  vss  vss  sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
XMC2  top2 enb  vss  vss  sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
XMC3  bias enb  vss  vss  sg13_hv_nmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
* t2 is pulled down through 100 kohm only, so it falls after the tops: an emitter pulled
* down under a high collector would conduct with the whole top voltage across it. A long-L
* clamp is no substitute, its gate charge kicks t2 above vcc. t1 returns through RD and RS.
XMC5  ct2  enb  vss  vss  sg13_hv_nmos w=1u  l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XRC5  t2   ct2  vss  rppd w=0.5u l=194u

*---- input bias ----------------------------------------------
* The stage-1 output common mode, top1 - 1 mA x RL1 / 2 = vcc - 1.49 V, biases the inputs.
* RA (5 kohm) costs 6% of the stage-1 swing; it and RB (2 kohm) set how fast the outer
* coupling caps charge on wake-up: tau = (RA/2 + RB/2) x 2 Cc.
XRA1  o1p  bias vss  rppd w=1u l=19.1u
XRA2  o1n  bias vss  rppd w=1u l=19.1u
XCB   bias vss  cap_cmim w=16u l=16u
XRB1  bias lop  vss  rppd w=1u l=7.5u
XRB2  bias lon  vss  rppd w=1u l=7.5u

*---- stage 1 -------------------------------------------------
* 300 ohm x 1 mA: 0.3 V swing keeps the steering device's VCB near -0.5 V in test mode
XRL1P top1 o1p  vss  rsil w=1u l=42u
XRL1N top1 o1n  vss  rsil w=1u l=42u
XQ1   o1n  lop  t1   vss  npn13G2 Nx=1
XQ2   o1p  lon  t1   vss  npn13G2 Nx=1

*---- test-mode steering pair ---------------------------------
* Off bases hang from top1 at 0.3 of the way down to t1, so the pair holds t1 within
* VBE/0.7 of top1 (1.3 V at -40 C) while the input bias still charges the LO coupling
* capacitors on wake, and leaks a few % of the tail at 85 C while the LO runs.
* The divider is compensated (Ca/Cb = Rb/Ra), so it holds on fast edges of top1 too;
* its 70 fF also hold the switch's gate kick on the base. The selected base goes to hs.
XQ3   o1n  sp   t1   vss  npn13G2 Nx=1
XQ4   o1p  sn   t1   vss  npn13G2 Nx=1
XRSP  top1 sp   vss  rppd w=0.5u l=29u
XRDP  sp   t1   vss  rppd w=0.5u l=67u
XRSN  top1 sn   vss  rppd w=0.5u l=29u
XRDN  sn   t1   vss  rppd w=0.5u l=67u
XCSP  top1 sp   cap_cmim w=6u l=6u
XCDP  sp   t1   cap_cmim w=4u l=4u
XCSN  top1 sn   cap_cmim w=6u l=6u
XCDN  sn   t1   cap_cmim w=4u l=4u
XMSP  sp   gsp  hs   vcc  sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
XMSN  sn   gsn  hs   vcc  sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u

*---- stage 2 -------------------------------------------------
* 200 ohm x 2 mA: 0.4 V swing, VCB of the on device -0.5 V
XRL2P top2 loqp vss  rsil w=2u l=56u
XRL2N top2 loqn vss  rsil w=2u l=56u
XQ5   loqn o1p  t2   vss  npn13G2 Nx=2
XQ6   loqp o1n  t2   vss  npn13G2 Nx=2

*---- wires ---------------------------------------------------
* est. wire
Cw1  o1p  vss 10f
Cw2  o1n  vss 10f
Cw3  top1 vss 10f
Cw4  top2 vss 10f
Cw5  hd1  vss 10f
Cw6  hd2  vss 10f
Cw7  hs   vss 10f
Cw8  bias vss 5f
Cw9  sp   vss 5f
Cw10 sn   vss 5f
Cw11 enb  vss 10f
Cw12 polb vss 5f
Cw13 gsp  vss 5f
Cw14 gsn  vss 5f
Cw15 na1  vss 2f
Cw16 nb1  vss 2f
Cw17 ct2  vss 2f

.ends zm_lolim
