*-------------------------------------------------------------------------------
* zm_conv.sp  degenerated converter, tanh^-1 diodes, rfcm replica, trim
*-------------------------------------------------------------------------------
.subckt zm_conv rfp rfn rfcm xp xn emid itrim enh
+ trim4 trim3 trim2 trim1 trim0 vcc vss

* enable complement
XMIe  enb  enh  vcc  vcc  sg13_hv_pmos w=2u   l=0.45u
XMIen enb  enh  vss  vss  sg13_hv_nmos w=1u   l=0.45u

* converter pair, 1 mA a side; two Nx=2 instances a side for a common centroid
XQ5a  dxp  rfp  e5   vss  npn13G2 Nx=2
XQ5b  dxp  rfp  e5   vss  npn13G2 Nx=2
XQ6a  dxn  rfn  e6   vss  npn13G2 Nx=2
XQ6b  dxn  rfn  e6   vss  npn13G2 Nx=2

* split RY: Idc*RY = 0.4 V; the 2 mA tail sits at the AC-quiet midpoint
XRYa  e5   emid vss       rsil w=2u l=56.8u
XRYb  e6   emid vss       rsil w=2u l=56.8u
Cw1   e5   vss  15f
Cw2   e6   vss  15f
Cw3   emid vss  20f

* tanh^-1 diodes: four separate instances each, so area mismatch averages
XQ7a  vls  vls  dxp  vss  npn13G2 Nx=1
XQ7b  vls  vls  dxp  vss  npn13G2 Nx=1
XQ7c  vls  vls  dxp  vss  npn13G2 Nx=1
XQ7d  vls  vls  dxp  vss  npn13G2 Nx=1
XQ8a  vls  vls  dxn  vss  npn13G2 Nx=1
XQ8b  vls  vls  dxn  vss  npn13G2 Nx=1
XQ8c  vls  vls  dxn  vss  npn13G2 Nx=1
XQ8d  vls  vls  dxn  vss  npn13G2 Nx=1
Cw4   dxp  vss  25f
Cw5   dxn  vss  25f

* diode top: 2 mA across 520 ohm rsil gives vcc - 1.04 V, flat
XMls  vlsh enb  vcc  vcc  sg13_hv_pmos w=200u l=0.45u ng=20
XRls  vlsh vls  vss       rsil w=2u l=148.7u
XCls  vls  vss            cap_cmim w=30u l=30u
Cw6   vls  vss  30f

* power-down: vls follows the RF common mode, so the diodes carry no VCE
XMlf  vls  enh  rfcm vcc  sg13_hv_pmos w=4u   l=0.45u

* rfcm replica: 0.79 V flat drop at 0.25 mA plus one diode at the diodes' density = xp + 0.25 V;
* a small rfcm capacitor, so rfcm rises with the diode tops on wake (converter VCE)
XMrh  hrep enb  vcc  vcc  sg13_hv_pmos w=40u  l=0.45u ng=4
XRrep hrep nrep vss       rsil w=0.5u l=219u
XQrep nrep nrep rfcm vss  npn13G2 Nx=1
XCrf  rfcm vss            cap_cmim w=10u l=10u
Cw7   nrep vss  10f
Cw8   rfcm vss  30f
* the replica's 0.25 mA sink (zm_bias trep) is tied to rfcm at the top level

* RF inputs biased from rfcm
XRbp  rfp  rfcm vss       rppd w=1u l=10u
XRbn  rfn  rfcm vss       rppd w=1u l=10u

* weak pull-down of rfcm in power-down, so floating pins settle to vss
XMpd  rfpd enb  vss  vss  sg13_hv_nmos w=1u l=0.45u
XRpd  rfcm rfpd vss       rppd w=0.5u l=190u

* trim: R_t (rsil, tracks the bias) between each diode emitter and its lower-pair base
XRtp  xp   dxp  vss       rsil w=2u l=56.8u
XRtn  xn   dxn  vss       rsil w=2u l=56.8u
* bypass: R_t only acts at DC, so the RF reaches the lower pair undivided
XCtp  xp   dxp            cap_cmim w=36u l=36u
XCtn  xn   dxn            cap_cmim w=36u l=36u
Cw9   xp   vss  20f
Cw10  xn   vss  20f

* trim DAC reference: 10 uA from zm_bias; units of 2.5 uA
XMtr  pgt  pgt  vcc  vcc  sg13_hv_pmos w=8u  l=2u ng=4
XMtq  pgt  enh  vcc  vcc  sg13_hv_pmos w=1u  l=0.45u
XMtc  ngt  pgt  vcc  vcc  sg13_hv_pmos w=8u  l=2u ng=4
XMtd  ngt  ngt  vss  vss  sg13_hv_nmos w=4u  l=2u ng=4
XMte  ngt  enb  vss  vss  sg13_hv_nmos w=1u  l=0.45u
Cw11  pgt  vss  10f
Cw12  ngt  vss  10f

* trim bit complements
XMb0p tb0  trim0 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb0n tb0  trim0 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb1p tb1  trim1 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb1n tb1  trim1 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb2p tb2  trim2 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb2n tb2  trim2 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb3p tb3  trim3 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb3n tb3  trim3 vss vss  sg13_hv_nmos w=1u l=0.45u
XMb4p tb4  trim4 vcc vcc  sg13_hv_pmos w=1u l=0.45u
XMb4n tb4  trim4 vss vss  sg13_hv_nmos w=1u l=0.45u

* DAC: a bit at 1 sends its units through R_t on the p side, at 0 on the n side;
* each unit is sourced at the base end and sunk at the diode end, so the diodes see none
XMs0  ts0  pgt  vcc  vcc  sg13_hv_pmos w=2u  l=2u
XMa0  xp   tb0  ts0  vcc  sg13_hv_pmos w=1u  l=0.45u
XMd0  xn   trim0 ts0 vcc  sg13_hv_pmos w=1u  l=0.45u
XMk0  tk0  ngt  vss  vss  sg13_hv_nmos w=1u  l=2u
XMc0  dxp  trim0 tk0 vss  sg13_hv_nmos w=1u  l=0.45u
XMe0  dxn  tb0  tk0  vss  sg13_hv_nmos w=1u  l=0.45u

XMs1  ts1  pgt  vcc  vcc  sg13_hv_pmos w=4u  l=2u ng=2
XMa1  xp   tb1  ts1  vcc  sg13_hv_pmos w=1u  l=0.45u
XMd1  xn   trim1 ts1 vcc  sg13_hv_pmos w=1u  l=0.45u
XMk1  tk1  ngt  vss  vss  sg13_hv_nmos w=2u  l=2u ng=2
XMc1  dxp  trim1 tk1 vss  sg13_hv_nmos w=1u  l=0.45u
XMe1  dxn  tb1  tk1  vss  sg13_hv_nmos w=1u  l=0.45u

XMs2  ts2  pgt  vcc  vcc  sg13_hv_pmos w=8u  l=2u ng=4
XMa2  xp   tb2  ts2  vcc  sg13_hv_pmos w=1u  l=0.45u
XMd2  xn   trim2 ts2 vcc  sg13_hv_pmos w=1u  l=0.45u
XMk2  tk2  ngt  vss  vss  sg13_hv_nmos w=4u  l=2u ng=4
XMc2  dxp  trim2 tk2 vss  sg13_hv_nmos w=1u  l=0.45u
XMe2  dxn  tb2  tk2  vss  sg13_hv_nmos w=1u  l=0.45u

XMs3  ts3  pgt  vcc  vcc  sg13_hv_pmos w=16u l=2u ng=8
XMa3  xp   tb3  ts3  vcc  sg13_hv_pmos w=2u  l=0.45u
XMd3  xn   trim3 ts3 vcc  sg13_hv_pmos w=2u  l=0.45u
XMk3  tk3  ngt  vss  vss  sg13_hv_nmos w=8u  l=2u ng=8
XMc3  dxp  trim3 tk3 vss  sg13_hv_nmos w=2u  l=0.45u
XMe3  dxn  tb3  tk3  vss  sg13_hv_nmos w=2u  l=0.45u

XMs4  ts4  pgt  vcc  vcc  sg13_hv_pmos w=32u l=2u ng=16
XMa4  xp   tb4  ts4  vcc  sg13_hv_pmos w=4u  l=0.45u
XMd4  xn   trim4 ts4 vcc  sg13_hv_pmos w=4u  l=0.45u
XMk4  tk4  ngt  vss  vss  sg13_hv_nmos w=16u l=2u ng=16
XMc4  dxp  trim4 tk4 vss  sg13_hv_nmos w=4u  l=0.45u
XMe4  dxn  tb4  tk4  vss  sg13_hv_nmos w=4u  l=0.45u
.ends zm_conv
