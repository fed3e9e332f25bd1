*-------------------------------------------------------------------------------
* ctl_test.inc  controls for DC test mode: en, tm and pol high (pol altered by decks)
*-------------------------------------------------------------------------------
Ven   en     0 {vdd12}
Vtm   tm     0 {vdd12}
Vpol  pol    0 {vdd12}
Vstb  strobe 0 0
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc

* LO pins: AC-coupled in use, so open at DC
Rlp   lop   0 1g
Rln   lon   0 1g
