*-------------------------------------------------------------------------------
* rf_driver.inc  DC-coupled RF driver biased from rfcm, and the pin's pad
*-------------------------------------------------------------------------------
* The driver takes its bias from rfcm through 100 ohm into its 5 pF input and drives
* both RF pins with it through 50 ohm. From hold_at on it keeps the bias it had (the
* 100 ohm opens), as a driver that holds its level while the mixer sleeps.
.param hold_at = 1
Cpad  rfcm  0   3p
Bdin  rfcm  din I = (v(rfcm) - v(din))*(v(follow)/100 + 1e-9)
Vfol  follow 0  pwl(0 1 {hold_at} 1 {hold_at + 0.2n} 0)
Cdin  din   0   5p
Edrv  drv   0   din 0 1
Rdp   drv   rfp 50
Rdn   drv   rfn 50
