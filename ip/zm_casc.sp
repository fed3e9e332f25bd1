*-------------------------------------------------------------------------------
* zm_casc.sp  HV cascodes, bleed and IF filter capacitor
*-------------------------------------------------------------------------------
.subckt zm_casc qp qn ifnp ifnn vcasq vbp vcc vss

* HV cascodes take the IF swing off the HBTs
XMcp  ifnp vcasq qp  vss  sg13_hv_nmos w=200u l=0.5u ng=20
XMcn  ifnn vcasq qn  vss  sg13_hv_nmos w=200u l=0.5u ng=20

* bleed: its gate vbp is driven by the IF common-mode loop (zm_ifcm), which sets the IF
* nodes at vcc - 0.85 V; about 0.7 mA a side at tt, 0.4-1.0 mA over the corners and
* iref's tolerance. Wide for a low Vov: 0.33 V of VSD is left at the top of the swing.
XMbp  ifnp vbp  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=32
XMbn  ifnn vbp  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=32

* LO products: about 150 MHz differential pole with RL
XCif  ifnp ifnn           cap_cmim w=25u l=25u
Cw1   ifnp vss  40f
Cw2   ifnn vss  40f
.ends zm_casc
