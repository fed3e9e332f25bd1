*-------------------------------------------------------------------------------
* screen_tester.inc  tester's zero-RF readings and the windows around them
*-------------------------------------------------------------------------------
* Test equipment, outside the mixer. The tester's voltmeter on ifp - ifn with a
* sample-and-hold (ideal): it tracks while sh1 or sh0 is 1 (1 S into 1 nF, 1 ns) and
* holds after, so h1 = v0_pol1 and h0 = v0_pol0 once the readings are taken.
Bsh1  0 h1 I = v(sh1)*(v(ifp, ifn) - v(h1))
Csh1  h1 0 1n
Rsh1  h1 0 1e12
Bsh0  0 h0 I = v(sh0)*(v(ifp, ifn) - v(h0))
Csh0  h0 0 1n
Rsh0  h0 0 1e12

* thresholds on s(ifp - ifn): the schedule's edges weh and wel plus the reading at
* the polarity they are set for (wpol 1: +v0_pol1; wpol 0: -v0_pol0), split about a
* common mode near the IF outputs, each pin through 50 ohm; th_load (the schedule's)
* makes up for the comparator's chains loading the 50 ohm
Vth   thc   0 dc {vdd-1.7} pwl(0 0 1n {vdd-1.7})
Bthhp thhs thc V = {th_load}*(v(weh) + v(wpol)*v(h1) - (1 - v(wpol))*v(h0))/2
Bthhn thhr thc V = -{th_load}*(v(weh) + v(wpol)*v(h1) - (1 - v(wpol))*v(h0))/2
Bthlp thls thc V = {th_load}*(v(wel) + v(wpol)*v(h1) - (1 - v(wpol))*v(h0))/2
Bthln thlr thc V = -{th_load}*(v(wel) + v(wpol)*v(h1) - (1 - v(wpol))*v(h0))/2
Rth1  thhs  thhp 50
Rth2  thhr  thhn 50
Rth3  thls  thlp 50
Rth4  thlr  thln 50
