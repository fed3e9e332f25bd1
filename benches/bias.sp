* bias.sp  every rsil drop of the bias scheme, active, no RF
*
* Each level hangs from vcc by a drop that a current proportional to
* iref R_rppd / R_rsil makes across rsil, so the drops stay flat over corners while
* the currents move with rsil. The drops and two of the currents are read at 100 ns,
* after the wake, in test mode at pol 1 with the RF pins at rfcm. The current into the
* iref pin and its voltage show the reference switched on by en (ipd shows it off).
.include $ROOT/benches/pins.inc
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc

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
save v(vcc) v(xdut.vls) v(xdut.ifnp) v(xdut.ifnn) v(xdut.xlo.top1) v(xdut.ltop)
+ v(xdut.xcore.e5) v(xdut.xcore.e6) v(xdut.emid) v(xdut.xbias.hc) v(xdut.vcasq)
+ v(xdut.xrfcm.hrep) v(xdut.xrfcm.nrep) v(xdut.xbias.s2) v(xdut.tail) v(iref) i(Vref)
tran 1n 100n 0 1n uic
let tread = 99e-9
meas tran vcc_v      find v(vcc) at=$&tread
meas tran vls_v      find v(xdut.vls) at=$&tread
meas tran ifnp_v     find v(xdut.ifnp) at=$&tread
meas tran ifnn_v     find v(xdut.ifnn) at=$&tread
meas tran top1_v     find v(xdut.xlo.top1) at=$&tread
meas tran top2_v     find v(xdut.ltop) at=$&tread
meas tran e5_v       find v(xdut.xcore.e5) at=$&tread
meas tran e6_v       find v(xdut.xcore.e6) at=$&tread
meas tran emid_v     find v(xdut.emid) at=$&tread
meas tran hc_v       find v(xdut.xbias.hc) at=$&tread
meas tran vcasq_v    find v(xdut.vcasq) at=$&tread
meas tran hrep_v     find v(xdut.xrfcm.hrep) at=$&tread
meas tran nrep_v     find v(xdut.xrfcm.nrep) at=$&tread
meas tran s2_v       find v(xdut.xbias.s2) at=$&tread
meas tran tail_v     find v(xdut.tail) at=$&tread
meas tran iref_v     find v(iref) at=$&tread
let irefu = -1e6*i(Vref)
meas tran iref_ua    find irefu at=$&tread

* drops from vcc and across each rsil, in volts
let drop_ls_v = vcc_v - vls_v
let drop_rl_v = vcc_v - (ifnp_v + ifnn_v)/2
let drop_top1_v = vcc_v - top1_v
let drop_top2_v = vcc_v - top2_v
let drop_ry_v = (e5_v + e6_v)/2 - emid_v
let drop_casc_v = hc_v - vcasq_v
let drop_rep_v = hrep_v - nrep_v
let drop_ref_v = s2_v
echo "drop_ls_v = $&drop_ls_v"
echo "drop_rl_v = $&drop_rl_v"
echo "drop_top1_v = $&drop_top1_v"
echo "drop_top2_v = $&drop_top2_v"
echo "drop_ry_v = $&drop_ry_v"
echo "drop_casc_v = $&drop_casc_v"
echo "drop_rep_v = $&drop_rep_v"
echo "drop_ref_v = $&drop_ref_v"
.endc
.end
