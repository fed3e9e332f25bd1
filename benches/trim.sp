* trim.sp  offset trim stepped through every code in test mode, no RF
*
* The trim voltage (xp - xn at the lower-pair bases) and the IF output are read at the
* end of each 15 ns code; the codes come from trim_stim.inc. Code 0 is held from
* power-up, so the trim voltage's settling after en (to half an LSB) is read too.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/trim_stim.inc
.include $ROOT/benches/idle_th.inc

* test mode from power-up, pol 1, en at 10 ns; LO pins open, RF pins at rfcm
Ven   en     0 pwl(0 0 10n 0 10.2n {vdd12})
Vtm   tm     0 pwl(0 0 1n {vdd12})
Vpol  pol    0 pwl(0 0 1n {vdd12})
Vstb  strobe 0 0
Rlp   lop   0 1g
Rln   lon   0 1g
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50

.control
set num_threads=1
save v(ifp) v(ifn) v(xdut.xp) v(xdut.xn)
tran 1n 1070n 0 1n uic
let vif = v(ifp) - v(ifn)
let vtrim = v(xdut.xp) - v(xdut.xn)
set wr_singlescale
set wr_vecnames
wrdata trim.dat vtrim vif
.endc
.end
