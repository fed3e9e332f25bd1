*-------------------------------------------------------------------------------
* zm_quad.sp  lower pair, switching quad, HV cascodes, rsil loads
*-------------------------------------------------------------------------------
.subckt zm_quad xp xn loqp loqn tail ifnp ifnn vcasq vbp vcc vss

* lower pair: 2 mA a side in four Nx=2 instances, the diodes' current density
XQ9a  ca   xp   tail vss  npn13G2 Nx=2
XQ9b  ca   xp   tail vss  npn13G2 Nx=2
XQ9c  ca   xp   tail vss  npn13G2 Nx=2
XQ9d  ca   xp   tail vss  npn13G2 Nx=2
XQ10a cb   xn   tail vss  npn13G2 Nx=2
XQ10b cb   xn   tail vss  npn13G2 Nx=2
XQ10c cb   xn   tail vss  npn13G2 Nx=2
XQ10d cb   xn   tail vss  npn13G2 Nx=2
Cw1   tail vss  40f
Cw2   ca   vss  25f
Cw3   cb   vss  25f

* switching quad, 2 mA peak each
XQ1   qp   loqp ca   vss  npn13G2 Nx=2
XQ2   qn   loqn ca   vss  npn13G2 Nx=2
XQ3   qn   loqp cb   vss  npn13G2 Nx=2
XQ4   qp   loqn cb   vss  npn13G2 Nx=2
Cw4   qp   vss  20f
Cw5   qn   vss  20f

* HV cascodes take the IF swing off the HBTs
XMcp  ifnp vcasq qp  vss  sg13_hv_nmos w=200u l=0.5u ng=20
XMcn  ifnn vcasq qn  vss  sg13_hv_nmos w=200u l=0.5u ng=20

* loads: 1.5 mA across 670 ohm rsil puts the IF nodes at vcc - 1.0 V
XRLp  vcc  ifnp vss       rsil w=2u l=191.7u
XRLn  vcc  ifnn vss       rsil w=2u l=191.7u

* bleed: 0.5 mA a side (32 units on the zm_bias vbp line, low Vov for the 0.35 V of room)
XMbp  ifnp vbp  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=32
XMbn  ifnn vbp  vcc  vcc  sg13_hv_pmos w=320u l=0.5u ng=32

* LO products: about 150 MHz differential pole with RL
XCif  ifnp ifnn           cap_cmim w=25u l=25u
Cw6   ifnp vss  40f
Cw7   ifnn vss  40f
.ends zm_quad
