* vce_mask.inc  the transient's VCE split into active and power-down spans
let win = act
set vce_file = vce_tran_active.dat
.include $ROOT/benches/vce_window.inc
let win = pd
set vce_file = vce_tran_pd.dat
.include $ROOT/benches/vce_window.inc
