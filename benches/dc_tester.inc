*-------------------------------------------------------------------------------
* dc_tester.inc  the mixer in test mode with the tester's DC on the RF pins
*-------------------------------------------------------------------------------
* Static: the decks sweep the tester's source vx (a differential EMF on rfcm through
* 50 ohm a side) in DC analyses, so every point is the settled transfer, self-heating
* included, as a tester reads it after its settling time. en, tm and pol high (pol is
* altered by the decks), trim at trim_code, LO pins open.
* In a transient, vx holds -208 mV for 300 ns and then ramps to +208 mV over 4 us
* (0.1 mV/ns): dclin_held.sp reads its 85 C transfer so (see there); the DC analyses
* use the dc value.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/ctl_test.inc

Vx    vx    0 dc 0 pwl(0 -0.208 300n -0.208 4300n 0.208)
Erfp  srp   rfcm vx 0 0.5
Rsp   srp   rfp 50
Erfn  srn   rfcm vx 0 -0.5
Rsn   srn   rfn 50
