* noise.sp  DSB noise figure estimate from .noise with the LO static
*
* ngspice has no periodic noise analysis, so this is an estimate: the LO is held
* static in test mode at each polarity, the noise at 10 MHz is referred to the
* differential source of 50 ohm (25 ohm a side, the impedance that the conversion gain
* and IIP3 are referred to), and F = total output noise / output noise of the two
* source resistors. The worse polarity is printed. Left out: noise that the switching
* quad folds from the LO harmonics and from the image band, the limiter's noise on the
* switching instants, and the duty cycle of each quad device (a static LO puts the
* whole tail on one side). At -40 C the operating point can settle in a wrong state
* without an error, so a polarity's figure is printed only if its small-signal gain at
* 10 MHz is within 30 % of the design's DC gain (4.9).
.include $ROOT/benches/pins.inc
.include $ROOT/benches/ctl_test.inc

* one noiseless input split by controlled sources, 25 ohm a side
Vd    vd    0 dc 0 ac 1
Erfp  srp   rfcm vd 0 0.5
Rsp   srp   rfp 25
Erfn  srn   rfcm vd 0 -0.5
Rsn   srn   rfn 25

.control
set num_threads=1

* pol = 1
ac lin 1 10meg 10meg
let g_pos = mag(v(ifp) - v(ifn))
set g_pos_text = "$&g_pos"
noise v(ifp,ifn) Vd lin 1 10meg 10meg 1
let nf_pos = 10*log10(onoise_spectrum^2/(onoise_rsp^2 + onoise_rsn^2))
set nf_pos_text = "$&nf_pos"

* pol = 0
alter Vpol dc = 0
ac lin 1 10meg 10meg
let g_neg = mag(v(ifp) - v(ifn))
set g_neg_text = "$&g_neg"
noise v(ifp,ifn) Vd lin 1 10meg 10meg 1
let nf_neg = 10*log10(onoise_spectrum^2/(onoise_rsp^2 + onoise_rsn^2))
let g_n = $g_neg_text

let nf_p = $nf_pos_text
let g_p = $g_pos_text
let ok_p = (g_p gt 3.4) and (g_p lt 6.4)
let ok_n = (g_n gt 3.4) and (g_n lt 6.4)
echo "gain_pos = $&g_p"
echo "gain_neg = $&g_n"
if ok_p and ok_n
  echo "nf_pos_db = $&nf_p"
  echo "nf_neg_db = $&nf_neg"
  let nf_dsb_db = nf_p*(nf_p ge nf_neg) + nf_neg*(nf_neg gt nf_p)
  echo "nf_dsb_db = $&nf_dsb_db"
end
.endc
.end
