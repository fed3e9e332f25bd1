*-------------------------------------------------------------------------------
* dc_tester.inc  the mixer in test mode with the tester's DC on the RF pins
*-------------------------------------------------------------------------------
* search = 1: a trim trial holds 0, +200 and -200 mV from 40, 100 and 160 ns, pol 1.
* search = 0: the staircase of 21 levels of 20 mV, 60 ns a level, pol = 1 up from
* 100 ns and pol = 0 down from 1500 ns. Every step is a 1 ns ramp.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc
.param search = 0

* test mode from power-up, en at 10 ns, pol flips at 1440 ns; LO pins open
Ven   en     0 pwl(0 0 10n 0 10.2n {vdd12})
Vtm   tm     0 pwl(0 0 1n {vdd12})
Vpol  pol    0 pwl(0 0 1n {vdd12} 1440n {vdd12} 1440.2n 0)
Vstb  strobe 0 0
Rlp   lop   0 1g
Rln   lon   0 1g

* tester's DC on rfcm through 50 ohm a side
Bvd   vd    0 V = {search} > 0.5
+ ? 0.2*min(1, max(0, (time - 100e-9)/1e-9)) - 0.4*min(1, max(0, (time - 160e-9)/1e-9))
+ : time < 1440e-9
+ ? -0.2 + 0.02*min(20, max(0, floor(max(0, (time - 100e-9)/60e-9)) - 1
+   + min(1, 60*(max(0, (time - 100e-9)/60e-9) - floor(max(0, (time - 100e-9)/60e-9))))))
+ : 0.2 - 0.02*min(20, max(0, floor(max(0, (time - 1500e-9)/60e-9)) - 1
+   + min(1, 60*(max(0, (time - 1500e-9)/60e-9) - floor(max(0, (time - 1500e-9)/60e-9))))))
Erfp  srp   rfcm vd 0 0.5
Rsp   srp   rfp 50
Erfn  srn   rfcm vd 0 -0.5
Rsn   srn   rfn 50
