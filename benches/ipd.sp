* ipd.sp  power-down supply current in three control states
*
* en stays low throughout; the current of both supplies and the current into iref (the
* reference mirror's supply, benches/pins.inc) is averaged over the last 0.8 us of each
* state, and the worst is the figure; the current into iref alone is printed as well:
*   0-2 us    vdd12 absent, every logic pin at 0 (the 1.2 V domain gated off)
*   2-3 us    vdd12 raised late, controls low
*   3-4.5 us  tm, pol, strobe and every trim bit high with en low
* LO absent, RF pins at rfcm through 50 ohm.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/idle_th.inc
.param vdd12_on = 2u

* controls
Ven   en     0 0
Vtm   tm     0 pwl(0 0 3u 0 3.0002u {vdd12})
Vpol  pol    0 pwl(0 0 3u 0 3.0002u {vdd12})
Vstb  strobe 0 pwl(0 0 3u 0 3.0002u {vdd12})
Vt5   trim5  0 pwl(0 0 3u 0 3.0002u {vdd12})
Vt4   trim4  0 pwl(0 0 3u 0 3.0002u {vdd12})
Vt3   trim3  0 pwl(0 0 3u 0 3.0002u {vdd12})
Vt2   trim2  0 pwl(0 0 3u 0 3.0002u {vdd12})
Vt1   trim1  0 pwl(0 0 3u 0 3.0002u {vdd12})
Vt0   trim0  0 pwl(0 0 3u 0 3.0002u {vdd12})
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50
Rlp   lop   0 1meg
Rln   lon   0 1meg

.control
set num_threads=1
save i(Vcc) i(Vdd12) i(Vref)
tran 1n 4.5u 0 50n uic

let isup = -i(Vcc) - i(Vdd12) - i(Vref)
let iiref = -i(Vref)
set wr_singlescale
set wr_vecnames
wrdata ipd.dat isup iiref
.endc
.end
