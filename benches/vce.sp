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

* board load on rfcm: 3 pF of pad, ESD and trace, and the DC-coupled driver's 5 pF
* input behind 100 ohm, which is also where the driver takes its bias from
Cpad  rfcm  0   3p
Cdin  din   0   5p

* RF: tone and the tester's DC, sitting on rfcm through 50 ohm, opened at 125 ns
Vd    vd    0 pwl(0 0 62n 0 67n 0.2 72n 0.2 77n -0.2 82n -0.2 87n 0.2 92n 0.2 97n 0)
Vrfp  rfcm  mrp sin(0 5m 2.45g)
Erfp  srp   mrp vd 0 0.5
Rsp   srp   xsp 50
Vrfn  rfcm  mrn sin(0 -5m 2.45g)
Erfn  srn   mrn vd 0 -0.5
Rsn   srn   xsn 50

* DC-coupled driver: its input holds the bias it had from 119 ns (the 100 ohm opens),
* it drives the pins with it from 125 ns and drives 0 from 170 ns, with the LO pins at 0
Bdrv  drv   0   V = v(din)*(1 - v(rl0))
Rdp   drv   xdp 50
Rdn   drv   xdn 50

* tester relays: conductances that ramp in 0.2 ns (1 ohm on, 1 Gohm off)
Bs1   xsp   rfp I = (v(xsp) - v(rfp))*(v(rlb) + 1e-9)
Bs2   xsn   rfn I = (v(xsn) - v(rfn))*(v(rlb) + 1e-9)
Bs4   xdp   rfp I = (v(xdp) - v(rfp))*(v(rly) + 1e-9)
Bs5   xdn   rfn I = (v(xdn) - v(rfn))*(v(rly) + 1e-9)
Bs6   lop   0   I = v(lop)*(v(rl0) + 1e-9)
Bs7   lon   0   I = v(lon)*(v(rl0) + 1e-9)
Bhld  rfcm  din I = (v(rfcm) - v(din))*(v(smp)/100 + 1e-9)
Vsmp  smp   0 pwl(0 1 119n 1 119.2n 0)
Vrly  rly   0 pwl(0 0 125n 0 125.2n 1)
Vrlb  rlb   0 pwl(0 1 125n 1 125.2n 0)
Vrl0  rl0   0 pwl(0 0 170n 0 170.2n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transient; 20 ps steps resolve the VCE peaks of the 2.44 GHz LO (20 points a period)
tran 1n 220n 0 20p uic
.include $ROOT/benches/vce_lets.inc
let act = (time gt 10.2e-9) and (time lt 120e-9)
let pd = time gt 120e-9
.include $ROOT/benches/vce_mask.inc
.endc
.end
