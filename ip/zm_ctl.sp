*-------------------------------------------------------------------------------
* zm_ctl.sp  test mode gated by enable
*-------------------------------------------------------------------------------
.subckt zm_ctl tmr enh tmh vcc vss

* tmh = tmr AND enh: with en low the comparator, its inputs and the limiter's
* steering stay off whatever tm does
XMN1  tmb  tmr  nm   vss  sg13_hv_nmos w=1u l=0.45u
XMN2  nm   enh  vss  vss  sg13_hv_nmos w=1u l=0.45u
XMP1  tmb  tmr  vcc  vcc  sg13_hv_pmos w=1u l=0.45u
XMP2  tmb  enh  vcc  vcc  sg13_hv_pmos w=1u l=0.45u
XMN3  tmh  tmb  vss  vss  sg13_hv_nmos w=2u l=0.45u
XMP3  tmh  tmb  vcc  vcc  sg13_hv_pmos w=4u l=0.45u
Cw1   tmb  vss  3f
Cw2   nm   vss  1f
.ends zm_ctl
