*-------------------------------------------------------------------------------
* zm_pdc.sp  power-down levels of the core's emitter and collector nets
*-------------------------------------------------------------------------------
* A DC-coupled driver may hold the RF pins at the active common mode while the mixer
* is powered down; the cell's nodes then ride on rfcm, and these switches tie the
* converter's and lower pair's emitters to it, and the quad's collectors to the tail.
* The diode emitters (xp, xn) are left to the lower pair: when rfcm falls they sit a
* VBE above the tail, so the pair conducts and empties the quad's emitters on the way
* down.
.subckt zm_pdc tail emid qp qn rfcm ltop enh vcc vss

* enable complement
XMIe  enb  enh  vcc  vcc  sg13_hv_pmos w=2u   l=0.45u
XMIen enb  enh  vss  vss  sg13_hv_nmos w=1u   l=0.45u

* followers of rfcm, off while active (gate low, both ends above 0.2 V)
XMft  tail enb  rfcm vss  sg13_hv_nmos w=4u   l=0.45u
XMfe  emid enb  rfcm vss  sg13_hv_nmos w=2u   l=0.45u
Cw1   enb  vss  5f

* quad collectors tied to the tail until the limiter's stage-2 top (ltop) is up: on a
* wake with rfcm still high, the tail sink can empty the quad's emitters before the
* limiter lifts the quad's bases, and collectors left at rfcm's level then carried 1.9 V;
* tied, they fall with the tail. 10u: qp follows a 3 V/ns fall within 0.3 V.
XMfp  qp   qhd  tail vss  sg13_hv_nmos w=10u  l=0.45u
XMfn  qn   qhd  tail vss  sg13_hv_nmos w=10u  l=0.45u

* qhd = nand(enh, ltop high): a weak pull-up (about 5 uA while active), so the trip sits
* near the NMOS threshold, well below ltop's level at 3.0 V (vcc - 1.44 V)
XMqn1 qhd  enh  qn1  vss  sg13_hv_nmos w=4u   l=0.45u
XMqn2 qn1  ltop vss  vss  sg13_hv_nmos w=4u   l=0.45u
XMqp1 qhd  enh  vcc  vcc  sg13_hv_pmos w=4u   l=0.45u
XMqp2 qhd  ltop vcc  vcc  sg13_hv_pmos w=1u   l=2u
Cw2   qhd  vss  10f
Cw3   qn1  vss  2f
.ends zm_pdc
