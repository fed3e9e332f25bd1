*-------------------------------------------------------------------------------
* pins.inc  supplies, reference, IF load and the mixer under test
*-------------------------------------------------------------------------------
* A transient starts from power-up (uic) with the supplies ramping in 1 ns and en low
* (vdd12 later where a deck sets vdd12_on),
* because an operating point with every HBT at zero current does not converge.
* DC, AC and noise analyses take the dc values; a deck runs them before its transient.
.include $ROOT/ip/zanda_mixer.sp

* supplies and reference: 100 uA pushed in, 1 Mohm across the source
Vcc   vcc   0 dc {vdd} pwl(0 0 1n {vdd})
.param vdd12_on = 0
Vdd12 vdd12 0 dc {vdd12} pwl(0 0 {max(vdd12_on, 1p)} 0 {vdd12_on + 1n} {vdd12})
Iref  0 iref dc 100u pwl(0 0 1n 100u)
Rref  iref 0 1meg

* IF load: 2 kohm || 2 pF across the pair
Rload ifp ifn 2k
Cload ifp ifn 2p

XDUT vcc vdd12 0 rfp rfn rfcm lop lon ifp ifn iref en tm pol strobe
+ trim5 trim4 trim3 trim2 trim1 trim0 thhp thhn thlp thln above below zanda_mixer
