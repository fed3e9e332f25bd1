*-------------------------------------------------------------------------------
* vce_window.inc  every npn13G2's VCE inside the span win, written to $vce_file
*-------------------------------------------------------------------------------
* win is 1 inside the span and 0 outside it; vce_lets.inc has run before
let w5p = q5p*win
let w5n = q5n*win
let w7p = q7p*win
let w7n = q7n*win
let wrep = qrep*win
let w11 = q11*win
let w12 = q12*win
let w13 = q13*win
let w14 = q14*win
let wl1n = l1n*win
let wl1p = l1p*win
let wl2n = l2n*win
let wl2p = l2p*win
let w9 = q9*win
let w10 = q10*win
let w1 = q1*win
let w2 = q2*win
let w3 = q3*win
let w4 = q4*win
let wcl = qcl*win
let wfa = qfa*win
let wfa2 = qfa2*win
let wfb = qfb*win
let wfc = qfc*win
wrdata $vce_file w5p w5n w7p w7n wrep w11 w12 w13 w14 wl1n wl1p wl2n wl2p w9 w10 w1 w2 w3 w4 wcl wfa wfa2 wfb wfc
