* ipd.sp  power-down supply current
.include $ROOT/benches/pins.inc
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc

* en low throughout; LO absent, RF pins at rfcm through 50 ohm
Ven   en     0 0
Vtm   tm     0 0
Vpol  pol    0 0
Vstb  strobe 0 0
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50
Rlp   lop   0 1meg
Rln   lon   0 1meg

.control
set num_threads=1
tran 1n 2u 0 50n uic

* both supplies, averaged over the last microsecond once the power-up has died away
let isup = -i(Vcc) - i(Vdd12)
set wr_singlescale
set wr_vecnames
wrdata ipd.dat isup
.endc
.end
