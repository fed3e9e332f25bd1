* vce_trim.sp  largest npn13G2 VCE in the tester's trim and screen states
*
* Every state that the tester's procedure drives, each as a DC analysis (settled, self-
* heating included): the trim search's trials (trim_search.inc, run here at the
* corner's own supply and temperature rather than at 27 C and 3.3 V) and the screen's
* levels at the code found (+-150 and +100 mV at pol 1 and pol 0). Prints vce_search_v
* and vce_screen_v.
.include $ROOT/benches/dc_tester.inc

.control
set num_threads=1
set vce_track
set trim_here
set vce_max = 0
.include $ROOT/benches/trim_search.inc

echo "vce_search_v = $vce_max"

* the screen at the code found
set vce_max = 0
alterparam trim_code = $code
reset
option temp = $temp_text
save all
alter vpol dc = $vdd12_text
dc vx -0.15 0.15 0.05
.include $ROOT/benches/vce_track.inc
alter vpol dc = 0
dc vx -0.15 0.15 0.05
.include $ROOT/benches/vce_track.inc
echo "vce_screen_v = $vce_max"
echo "trim_code = $code"
.endc
.end
