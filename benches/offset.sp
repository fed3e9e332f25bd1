* offset.sp  untrimmed IF output offset while mixing, no RF
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc
.include $ROOT/benches/ctl_active.inc

* RF pins at rfcm through 50 ohm
Rsp   rfcm  rfp 50
Rsn   rfcm  rfn 50

.control
set num_threads=1
save v(ifp) v(ifn)
tran 50p 60n 0 50p uic

* mean IF difference over 40-60 ns, after the wake; nothing is printed unless the
* transient reached its end
let vif = v(ifp) - v(ifn)
let tend = time[length(time)-1]
if tend ge 59.99e-9
  meas tran vos avg vif from=40n to=60n
  let vos_mv = vos*1000
  echo "vos_mv = $&vos_mv"
end
.endc
.end
