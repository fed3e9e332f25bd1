*-------------------------------------------------------------------------------
* ctl_active.inc  controls for mixing: en at 10 ns, pol 1, trim mid code
*-------------------------------------------------------------------------------
Ven   en     0 pwl(0 0 10n 0 10.2n {vdd12})
Vtm   tm     0 0
Vpol  pol    0 pwl(0 0 1n {vdd12})
Vstb  strobe 0 0
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc
