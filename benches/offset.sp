* offset.sp  untrimmed IF output offset while mixing, no RF
*
* The differential output settles for about 90 ns after en rises (a mismatch sample read
* -32 mV at 40-60 ns and -2 mV from 100 ns on; design note 80): the offset is the mean
* over 100-120 ns, and vos_drift_mv, its change from the 20 ns before, shows that the
* window lies after the settling.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF pins at rfcm through 50 ohm
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50

.control
set num_threads=1
save v(ifp) v(ifn)
tran 50p 120n 0 50p uic

* nothing is printed unless the transient reached its end
let vif = v(ifp) - v(ifn)
let tend = time[length(time)-1]
if tend ge 119.99e-9
  meas tran vos avg vif from=100n to=120n
  meas tran vos_before avg vif from=80n to=100n
  let vos_mv = vos*1000
  let vos_drift_mv = (vos - vos_before)*1000
  echo "vos_mv = $&vos_mv"
  echo "vos_drift_mv = $&vos_drift_mv"
end
.endc
.end
