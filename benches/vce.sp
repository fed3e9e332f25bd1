* vce.sp  largest npn13G2 collector-emitter voltage, active and in power-down
*
* Active: a transient that wakes at 10 ns with the LO and a -30 dBm tone, enters test
* mode at 60 ns and sweeps the tester's DC through +-200 mV at pol 1 (60-80 ns) and pol 0
* (80-100 ns), then leaves test mode at 100 ns. Power-down: en falls at 120 ns; a DC-coupled driver
* then holds the RF pins at their active common mode (125-170 ns) and at 0 with the
* LO pins at 0 as well (170-220 ns). Magnitudes count: a negative VCE is a stress too.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/lo.inc

* controls; logic rises with vdd12
Ven   en     0 pwl(0 0 10n 0 10.2n {vdd12} 120n {vdd12} 120.2n 0)
Vtm   tm     0 pwl(0 0 60n 0 60.2n {vdd12} 100n {vdd12} 100.2n 0)
Vpol  pol    0 pwl(0 0 1n {vdd12} 80n {vdd12} 80.2n 0)
Vstb  strobe 0 0
.include $ROOT/benches/trim_mid.inc
.include $ROOT/benches/idle_th.inc

* RF: tone and the tester's DC on rfcm through 50 ohm, opened when the driver takes over
Vd    vd    0 pwl(0 0 62n 0 67n 0.2 72n 0.2 77n -0.2 82n -0.2 87n 0.2 92n 0.2 97n 0)
Vrfp  rfcm  mrp sin(0 5m 2.45g)
Erfp  srp   mrp vd 0 0.5
Rsp   srp   xsp 50
Vrfn  rfcm  mrn sin(0 -5m 2.45g)
Erfn  srn   mrn vd 0 -0.5
Rsn   srn   xsn 50
S1    xsp   rfp rlb 0 relay
S2    xsn   rfn rlb 0 relay

* DC-coupled driver: samples rfcm through a buffer while active, holds it from 119 ns,
* drives 0 from 170 ns
Esmp  xh    0   rfcm 0 1
S3    xh    hold smp 0 relay
Chold hold  0   10p
Bdrv  drv   0   V = v(hold)*(1 - v(rl0))
Rdp   drv   xdp 50
Rdn   drv   xdn 50
S4    xdp   rfp rly 0 relay
S5    xdn   rfn rly 0 relay
S6    lop   0   rl0 0 relay
S7    lon   0   rl0 0 relay
Vsmp  smp   0 pwl(0 1 119n 1 119.2n 0)
Vrly  rly   0 pwl(0 0 125n 0 125.2n 1)
Vrlb  rlb   0 pwl(0 1 125n 1 125.2n 0)
Vrl0  rl0   0 pwl(0 0 170n 0 170.2n 1)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transient
tran 1n 220n 0 50p uic
.include $ROOT/benches/vce_lets.inc
let act = (time gt 10.2e-9) and (time lt 120e-9)
let pd = time gt 120e-9
.include $ROOT/benches/vce_mask.inc
.endc
.end
