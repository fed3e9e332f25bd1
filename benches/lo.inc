*-------------------------------------------------------------------------------
* lo.inc  2.44 GHz LO, 0.4 V differential peak from 2 x 50 ohm
*-------------------------------------------------------------------------------
* AC-coupled through 2 pF: the limiter's input bias recharges them on each wake.
.param lo_amp = 0.2
Vlop  slp   0 sin(0 {lo_amp} 2.44g)
Rlp   slp   clp 50
Clp   clp   lop 2p
Vlon  sln   0 sin(0 {-lo_amp} 2.44g)
Rln   sln   cln 50
Cln   cln   lon 2p

* DC path for the pins' bias in DC analyses (no effect at 2.44 GHz)
Rlp0  lop   0 1g
Rln0  lon   0 1g
