*-------------------------------------------------------------------------------
* zm_pdc.sp  power-down levels of the core's emitter and collector nets
*-------------------------------------------------------------------------------
* A DC-coupled driver may hold the RF pins at the active common mode while the mixer
* is powered down; the cell's nodes then ride on rfcm, and these switches tie the
* converter's and lower pair's emitters and the quad's collectors to it. The diode
* emitters (xp, xn) are left to the lower pair: when rfcm falls they sit a VBE above
* the tail, so the pair conducts and empties the quad's emitters on the way down.
.subckt zm_pdc tail emid qp qn rfcm enh vcc vss

* enable complement
XMIe  enb  enh  vcc  vcc  sg13_hv_pmos w=2u   l=0.45u
XMIen enb  enh  vss  vss  sg13_hv_nmos w=1u   l=0.45u

* followers of rfcm, off while active (gate low, both ends above 0.2 V)
XMft  tail enb  rfcm vss  sg13_hv_nmos w=4u   l=0.45u
XMfe  emid enb  rfcm vss  sg13_hv_nmos w=2u   l=0.45u
XMfp  qp   enb  rfcm vss  sg13_hv_nmos w=1u   l=0.45u
XMfn  qn   enb  rfcm vss  sg13_hv_nmos w=1u   l=0.45u
Cw1   enb  vss  5f
.ends zm_pdc
