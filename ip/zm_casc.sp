*-------------------------------------------------------------------------------
* zm_casc.sp  HV cascodes, bleed and IF filter capacitor
*-------------------------------------------------------------------------------
.subckt zm_casc qp qn ifnp ifnn vcasq vbp vcc vss

* HV cascodes take the IF swing off the HBTs
XMcp  ifnp vcasq qp  vss  sg13_hv_nmos w=200u l=0.5u ng=20
XMcn  ifnn vcasq qn  vss  sg13_hv_nmos w=200u l=0.5u ng=20

* bleed: about 0.5 mA a side (32 units on the zm_bias vbp line, whose current grows with
* the supply and with temperature; low Vov for the 0.35 V of room)
XMbp  ifnp vbp  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=32
XMbn  ifnn vbp  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=32

* LO products: about 150 MHz differential pole with RL
XCif  ifnp ifnn           cap_cmim w=25u l=25u
Cw1   ifnp vss  40f
Cw2   ifnn vss  40f
.ends zm_casc
