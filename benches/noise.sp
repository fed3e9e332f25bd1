* noise.sp  DSB noise figure estimate from .noise with the LO static
*
* ngspice has no periodic noise analysis, so this is an estimate: the LO is held
* static in test mode at each polarity, the noise at 10 MHz is referred to the
* differential source, and F = total output noise / output noise of the two 50 ohm
* source resistors. The worse polarity is printed.
.include $ROOT/benches/pins.inc
.include $ROOT/benches/ctl_test.inc

* one noiseless input split by controlled sources, 50 ohm a side
Vd    vd    0 dc 0 ac 1
Erfp  srp   rfcm vd 0 0.5
Rsp   srp   rfp 50
Erfn  srn   rfcm vd 0 -0.5
Rsn   srn   rfn 50

.control
set num_threads=1
noise v(ifp,ifn) Vd lin 1 10meg 10meg 1
let nf_pos = 10*log10(onoise_spectrum^2/(onoise_rsp^2 + onoise_rsn^2))
echo "nf_pos_db = $&nf_pos"
set nf_pos_text = "$&nf_pos"

alter Vpol dc = 0
noise v(ifp,ifn) Vd lin 1 10meg 10meg 1
let nf_neg = 10*log10(onoise_spectrum^2/(onoise_rsp^2 + onoise_rsn^2))
echo "nf_neg_db = $&nf_neg"
let nf_p = $nf_pos_text
let nf_dsb_db = nf_p*(nf_p ge nf_neg) + nf_neg*(nf_neg gt nf_p)
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
