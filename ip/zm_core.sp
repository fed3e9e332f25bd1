*-------------------------------------------------------------------------------
* zm_core.sp  tanh^-1 cell, lower pair, quad and loads (drawn)
*-------------------------------------------------------------------------------
.subckt zm_core rfp rfn dxp dxn emid vls xp xn tail loqp loqn qp qn ifnp ifnn
+ vcc vss

* converter pair, 1 mA a side; two Nx=2 instances a side for a common centroid
XQ5a  dxp  rfp  e5   vss  npn13G2 Nx=2
XQ5b  dxp  rfp  e5   vss  npn13G2 Nx=2
XQ6a  dxn  rfn  e6   vss  npn13G2 Nx=2
XQ6b  dxn  rfn  e6   vss  npn13G2 Nx=2

* split RY: Idc*RY = 0.4 V; the 2 mA tail sits at the AC-quiet midpoint
XRYa  e5   emid vss       rsil w=2u l=56.8u
XRYb  e6   emid vss       rsil w=2u l=56.8u

* tanh^-1 diodes: four separate instances each, so area mismatch averages
XQ7a  vls  vls  dxp  vss  npn13G2 Nx=1
XQ7b  vls  vls  dxp  vss  npn13G2 Nx=1
XQ7c  vls  vls  dxp  vss  npn13G2 Nx=1
XQ7d  vls  vls  dxp  vss  npn13G2 Nx=1
XQ8a  vls  vls  dxn  vss  npn13G2 Nx=1
XQ8b  vls  vls  dxn  vss  npn13G2 Nx=1
XQ8c  vls  vls  dxn  vss  npn13G2 Nx=1
XQ8d  vls  vls  dxn  vss  npn13G2 Nx=1

* lower pair: 2 mA a side in four Nx=2 instances, the diodes' current density
XQ9a  ca   xp   tail vss  npn13G2 Nx=2
XQ9b  ca   xp   tail vss  npn13G2 Nx=2
XQ9c  ca   xp   tail vss  npn13G2 Nx=2
XQ9d  ca   xp   tail vss  npn13G2 Nx=2
XQ10a cb   xn   tail vss  npn13G2 Nx=2
XQ10b cb   xn   tail vss  npn13G2 Nx=2
XQ10c cb   xn   tail vss  npn13G2 Nx=2
XQ10d cb   xn   tail vss  npn13G2 Nx=2

* switching quad, 2 mA peak each
XQ1   qp   loqp ca   vss  npn13G2 Nx=2
XQ2   qn   loqn ca   vss  npn13G2 Nx=2
XQ3   qn   loqp cb   vss  npn13G2 Nx=2
XQ4   qp   loqn cb   vss  npn13G2 Nx=2

* loads: 1.5 mA across 670 ohm rsil puts the IF nodes at vcc - 1.0 V
XRLp  vcc  ifnp vss       rsil w=2u l=191.7u
XRLn  vcc  ifnn vss       rsil w=2u l=191.7u

.ends zm_core
