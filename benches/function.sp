* function.sp  whole mixer from power-down: wake, mixing, test-mode verdicts
*
* Checks counted in errors (26):
*  gain   conversion gain over 60-260 ns (two IF periods) is at least 8 dB
*  wake   IF common mode, averaged over each LO period, stays within 10 mV of its
*         60-260 ns mean from 100 ns after en rises
*  R0-R11 both verdicts read 1 (outside) 3 ns before each strobe rises
*  C0-C11 the verdicts 7 ns after each strobe: the test procedure's window, from
*         the specification's 8 dB of conversion gain, passes (above = below = 0);
*         a window whose near edge lies 20% beyond the typical output fails
*         (above or below is 1). Each RF level (+-200 mV and +100 mV at the pins,
*         at pol = 0, then pol = 1) is strobed against both; the schedule is in
*         function_stim.inc.
* The controls are driven as a tester would, through 0.2 ns edges: en rises at 10 ns,
* the LO and the -30 dBm tone fade out over 260-265 ns, tm rises at 270 ns.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/function_stim.inc

* controls not in the schedule; trim at the mid code
Ven   en     0 pwl(0 0 10n 0 10.2n {vdd12})
.include $ROOT/benches/trim_mid.inc

* LO: 0.4 V differential peak from 2 x 50 ohm, AC-coupled, faded out over 260-265 ns
Blop  slp   0 V = 0.2*sin(2*pi*2.44e9*time)*max(0, min(1, (265e-9 - time)/5e-9))
Rlp   slp   clp 50
Clp   clp   lop 2p
Rlp0  lop   0   1g
Blon  sln   0 V = -0.2*sin(2*pi*2.44e9*time)*max(0, min(1, (265e-9 - time)/5e-9))
Rln   sln   cln 50
Cln   cln   lon 2p
Rln0  lon   0   1g

* RF: -30 dBm tone faded out with the LO, then the tester's DC levels, all on rfcm
Brfp  mrp   rfcm V = 5m*sin(2*pi*2.45e9*time)*max(0, min(1, (265e-9 - time)/5e-9))
Rsp   srp   rfp 50
Brfn  mrn   rfcm V = -5m*sin(2*pi*2.45e9*time)*max(0, min(1, (265e-9 - time)/5e-9))
Rsn   srn   rfn 50

* thresholds from the tester through 50 ohm, common mode near the IF outputs
Vth   thc   0 pwl(0 0 1n {vdd-1.7})
Rth1  thhs  thhp 50
Rth2  thhr  thhn 50
Rth3  thls  thlp 50
Rth4  thlr  thln 50

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn) v(above) v(below) v(vdd12)
tran 1n 900n 0 20p uic

* mixing data for the post script
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let cm  = (v(ifp) + v(ifn))/2
set wr_singlescale
set wr_vecnames
wrdata function.dat vif vrf cm

* verdicts: logic 1 above half of vdd12; nothing is printed unless the run ended
let tend = time[length(time)-1]
if tend ge 899.99e-9
  let half = v(vdd12)[length(time)-1]/2
  let tm_errors = 0
  let k = 0
  while k < 12
    let level = floor(k/2)
    let second = k - 2*level
    let ts = 300e-9 + 100e-9*level + 45e-9 + 45e-9*second
    let tr = ts - 3e-9
    let tc = ts + 7e-9
    meas tran ar find v(above) at=$&tr
    meas tran br find v(below) at=$&tr
    meas tran ac find v(above) at=$&tc
    meas tran bc find v(below) at=$&tc
    let reset_ok = (ar gt half) and (br gt half)
    let inside = (ac lt half) and (bc lt half)
    let check_ok = (inside eq (1 - second))
    let tm_errors = tm_errors + (1 - reset_ok) + (1 - check_ok)
    let k = k + 1
  end
  echo "tm_errors = $&tm_errors"
end
.endc
.end
