*-------------------------------------------------------------------------------
* zm_ifbuf.sp  emitter-follower IF buffer
*-------------------------------------------------------------------------------
* Each collector hangs one VBE below vcc, so the follower's VCE is vcc - VBE - V(out)
* and tracks the IF level. The 2 mA emitter sinks are zm_bias tbp and tbn.
.subckt zm_ifbuf ifnp ifnn ifp ifn enh vcc vss
XQ11  cfp  ifnp ifp  vss  npn13G2 Nx=2
XQ12  cfn  ifnn ifn  vss  npn13G2 Nx=2
XQ13  vcc  vcc  cfp  vss  npn13G2 Nx=2
XQ14  vcc  vcc  cfn  vss  npn13G2 Nx=2

* power-down: the IF nodes rest at vcc, so the collectors are lifted to vcc too;
* one VBE below, the follower's base-collector diode fed 7 uA into the substrate
XMpp  cfp  enh  vcc  vcc  sg13_hv_pmos w=4u l=0.45u
XMpn  cfn  enh  vcc  vcc  sg13_hv_pmos w=4u l=0.45u

Cw1   cfp  vss  15f
Cw2   cfn  vss  15f
Cw3   ifp  vss  60f
Cw4   ifn  vss  60f
.ends zm_ifbuf
