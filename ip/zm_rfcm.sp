*-------------------------------------------------------------------------------
* zm_rfcm.sp  diode-top drop, rfcm replica and RF input bias
*-------------------------------------------------------------------------------
.subckt zm_rfcm rfp rfn rfcm vls enh vcc vss

* enable complement; it shuts the 200u header within a nanosecond of en falling,
* before the sinks stop, so vls cannot rise towards vcc on the way down
XMIe  enb  enh  vcc  vcc  sg13_hv_pmos w=20u  l=0.45u ng=2
XMIen enb  enh  vss  vss  sg13_hv_nmos w=10u  l=0.45u

* diode top: 2 mA across 520 ohm rsil gives vcc - 1.04 V, flat
XMls  vlsh enb  vcc  vcc  sg13_hv_pmos w=200u l=0.45u ng=20
XRls  vlsh vls  vss       rsil w=2u l=148.7u
XCls  vls  vss            cap_cmim w=30u l=30u
Cw1   vls  vss  30f

* diode tops wait for rfcm: vls stays within a VBE of rfcm, so the converter's VCE
* stays near VBE while a board load on the pin charges; the clamp's current charges it.
* Active, the clamp sits 0.25 V below its own VBE (nA).
XQcl  vls  vls  rfcm vss  npn13G2 Nx=2

* power-down: vls follows the RF common mode down to 0, so the diodes carry no VCE
XMlf  vls  enh  rfcm vcc  sg13_hv_pmos w=4u   l=0.45u
XMlg  vls  enb  rfcm vss  sg13_hv_nmos w=4u   l=0.45u

* rfcm replica: 0.79 V flat drop at 0.25 mA plus one diode at the diodes' density = xp + 0.25 V;
* a small rfcm capacitor, so rfcm rises with the diode tops on wake (converter VCE)
XMrh  hrep enb  vcc  vcc  sg13_hv_pmos w=40u  l=0.45u ng=4
XRrep hrep nrep vss       rsil w=0.5u l=219u
XQrep nrep nrep rfcm vss  npn13G2 Nx=1
XCrf  rfcm vss            cap_cmim w=10u l=10u
Cw2   nrep vss  10f
Cw3   rfcm vss  30f
* the replica's 0.25 mA sink (zm_bias trep) is tied to rfcm at the top level

* RF inputs biased from rfcm
XRbp  rfp  rfcm vss       rppd w=1u l=10u
XRbn  rfn  rfcm vss       rppd w=1u l=10u

* weak pull-down of rfcm in power-down, so floating pins settle to vss
XMpd  rfpd enb  vss  vss  sg13_hv_nmos w=1u l=0.45u
XRpd  rfcm rfpd vss       rppd w=0.5u l=190u
.ends zm_rfcm
