*-------------------------------------------------------------------------------
* pins.inc  supplies, reference, IF load and the mixer under test
*-------------------------------------------------------------------------------
* A transient starts from power-up (uic) with the supplies ramping in 1 ns and en low
* (vdd12 later where a deck sets vdd12_on),
* because an operating point with every HBT at zero current does not converge.
* DC, AC and noise analyses take the dc values; a deck runs them before its transient.
* A deck that sets powered = 1 starts the supplies, the reference and the idle levels at
* their values instead, so that its transient starts from an operating point.
.include $ROOT/ip/zanda_mixer.sp

* supplies
.param powered = 0
Vcc   vcc   0 dc {vdd} pwl(0 {powered*vdd} 1n {vdd})
.param vdd12_on = 0
Vdd12 vdd12 0 dc {vdd12} pwl(0 {powered*vdd12} {max(vdd12_on, 1p)} {powered*vdd12}
+ {vdd12_on + 1n} {vdd12})

* reference: 100 uA times iref_scale (the datasheet's tolerance is +-5 %) from a PMOS
* mirror on its own supply vref, so the pin rises to vref when the part opens it; the
* diode and its ideal current are test equipment on Vrefi, and i(Vref) is the current
* into iref. 40u/2u: within 0.2 % from 0.5 to 2.3 V at the pin (vref 3.0 V)
Vref  vref  0 dc {vdd} pwl(0 {powered*vdd} 1n {vdd})
Vrefi vrefi 0 dc {vdd} pwl(0 {powered*vdd} 1n {vdd})
.param iref_scale = 1
Irefi rgi   0 dc {100u*iref_scale} pwl(0 {powered*100u*iref_scale} 1n {100u*iref_scale})
XMri  rgi  rgi vrefi vrefi sg13_hv_pmos w=40u l=2u ng=4
XMro  iref rgi vref  vref  sg13_hv_pmos w=40u l=2u ng=4

* IF load: 2 kohm || 2 pF across the pair
Rload ifp ifn 2k
Cload ifp ifn 2p

XDUT vcc vdd12 0 rfp rfn rfcm lop lon ifp ifn iref en tm pol strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 thhp thhn thlp thln above below zanda_mixer
