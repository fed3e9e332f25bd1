*-------------------------------------------------------------------------------
* dc_tester.inc  the mixer in test mode with the tester's DC on the RF pins
*-------------------------------------------------------------------------------
* Static: the decks sweep the tester's source vx (a differential EMF on rfcm through
* 50 ohm a side) in DC analyses, so every point is the settled transfer, self-heating
* included, as a tester reads it after its settling time. en, tm and pol high (pol is
* altered by the decks), trim at trim_code, LO pins open.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/ctl_test.inc

Vx    vx    0 dc 0
Erfp  srp   rfcm vx 0 0.5
Rsp   srp   rfp 50
Erfn  srn   rfcm vx 0 -0.5
Rsn   srn   rfn 50
