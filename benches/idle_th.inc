*-------------------------------------------------------------------------------
* idle_th.inc  window thresholds idle at the IF common mode
*-------------------------------------------------------------------------------
* They rise with the supplies, so that no pin is driven while vcc is still 0.
Vth   thc   0 dc {vdd-1.7} pwl(0 {powered*(vdd-1.7)} 1n {vdd-1.7})
Rth1  thc thhp 1k
Rth2  thc thhn 1k
Rth3  thc thlp 1k
Rth4  thc thln 1k
