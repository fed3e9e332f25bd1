*-------------------------------------------------------------
* zm_lvlup.sp  1.2 V to vcc cross-coupled level shifter
*-------------------------------------------------------------
* in (0/vdd12) -> out (0/vcc), non-inverting, no static current.
* in=1: MN1 pulls x low, MP2 lifts y, out = NOT x = vcc.
.subckt zm_lvlup in out keep vcc vdd12 vss
* input complement on vdd12 (1.2 V devices: gate sees only vdd12);
* PMOS l=0.3u: a third of the leakage of l=0.13u at ff, 85 C (the NMOS leaks less at 0.13u)
XMI1 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI2 inb in vdd12 vdd12 sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* HV pull-downs: wide, they fight the PMOS with only vdd12 of gate drive (0.7 V Vth at ss -40 C)
XMN1 x in vss vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMN2 y inb vss vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* cross-coupled PMOS: narrow (1/10 of the pull-downs), so these win at ss_cold, vdd12 = 1.08 V
XMP1 x y vcc vcc sg13_hv_pmos w=0.6u l=0.45u ad=0.2p as=0.2p pd=1.88u ps=1.88u
XMP2 y x vcc vcc sg13_hv_pmos w=0.6u l=0.45u ad=0.2p as=0.2p pd=1.88u ps=1.88u
* keeper: with keep at vss it lifts x while vdd12 is absent, so out reads 0 (x low is
* held by nothing then); it draws a few uA only while in = 1, against MN1
XMK x keep vcc vcc sg13_hv_pmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output buffer at vcc: three stages, so x sees one small gate (x rises through the weak PMOS)
XMN3 x1 x vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 x1 x vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN4 x2 x1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP4 x2 x1 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* last stage: 50 fF plus a few HV gates in a few hundred ps
XMN5 out x2 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP5 out x2 vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw1 inb vss 3f    $ est. wire
Cw2 x vss 5f      $ est. wire
Cw3 y vss 5f      $ est. wire
Cw4 x1 vss 3f     $ est. wire
Cw5 x2 vss 3f     $ est. wire
.ends zm_lvlup
