*-------------------------------------------------------------------------------
* trim_search.inc  the tester's trim search (inside .control)
*-------------------------------------------------------------------------------
* At 27 C and 3.3 V, whatever the corner, the tester zeroes the lower pair's input
* offset, and with it the even-order bow of the DC transfer, in two phases; the part
* sits in test mode (zm_seq holding) and the tester reads ifp - ifn.
*  coarse  RF at 0: d = V(pol 1) - V(pol 0) falls as the code rises through the
*          lower pair's offset; a successive approximation over the six bits keeps
*          each bit whose trial leaves d > 0.
*  fine    pol 1: bow = V(+100 mV) + V(-100 mV) - 2 V(0), rising with the code; the
*          search walks one code at a time from the coarse code to the sign change of
*          the bow and keeps the code of the two beside it with the smaller |bow|.
* No trial forces +-200 mV: at a code far from the part's own, a full-scale level
* pulls one IF node down beyond what the followers' 1.5 V allows (design note 76).
* Each reading is a DC analysis of the tester's source vx (dc_tester.inc); the sample
* keeps its mismatch across the resets. Leaves the code in $code and the corner's
* supplies and temperature in $vdd_text, $vdd12_text and $temp_text. With trim_here
* set, the search runs at the corner's own supplies and temperature instead; with
* vce_track set, every reading also keeps the largest npn13G2 VCE (vce_track.inc).

* the corner's supplies and temperature, restored by the caller
let vdd_corner = @vcc[dc]
let vdd12_corner = @vdd12[dc]
set vdd_text = "$&vdd_corner"
set vdd12_text = "$&vdd12_corner"
set temp_text = $temp
set search_vdd = 3.3
set search_vdd12 = 1.2
set search_temp = 27
if $?trim_here
  set search_vdd = $vdd_text
  set search_vdd12 = $vdd12_text
  set search_temp = $temp_text
end

* coarse: successive approximation on d at zero RF
set code = 0
set bit = 32
while $bit gt 0
  let trial = $code + $bit
  set trial_text = "$&trial"
  alterparam trim_code = $trial_text
  alterparam vdd = $search_vdd
  alterparam vdd12 = $search_vdd12
  reset
  option temp = $search_temp
  save all
  alter vpol dc = $search_vdd12
  dc vx 0 0 1
  let vif = v(ifp) - v(ifn)
  let v_one = vif
  set v_one_text = "$&v_one"
  if $?vce_track
    .include $ROOT/benches/vce_track.inc
  end
  alter vpol dc = 0
  dc vx 0 0 1
  let vif = v(ifp) - v(ifn)
  let d = $v_one_text - vif
  if $?vce_track
    .include $ROOT/benches/vce_track.inc
  end
  echo "trim coarse $trial_text d $&d"
  if d gt 0
    set code = $trial_text
  end
  let half = floor($bit/2)
  set bit = "$&half"
end
echo "trim coarse code = $code"

* fine: the bow at +-100 mV, walked to its sign change (six steps at most)
alter vpol dc = $search_vdd12
set probe = $code
set bow_prev = 0
set step = 0
set done = 0
set steps = 0
while $done eq 0
  alterparam trim_code = $probe
  reset
  option temp = $search_temp
  save all
  dc vx -0.1 0.1 0.1
  let vif = v(ifp) - v(ifn)
  let bow = vif[2] + vif[0] - 2*vif[1]
  if $?vce_track
    .include $ROOT/benches/vce_track.inc
  end
  echo "trim fine $probe bow $&bow"
  let dir = 1 - 2*(bow gt 0)
  set dir_text = "$&dir"
  if $step eq 0
    set step = $dir_text
  end
  let next = $probe + $step
  let stop_here = ($steps gt 0) and ($dir_text ne $step)
  let stop_here = stop_here or (next lt 0) or (next gt 63) or ($steps ge 6)
  if stop_here
    set done = 1
    set bow_last = "$&bow"
  else
    set bow_prev = "$&bow"
    let steps = $steps + 1
    set steps = "$&steps"
    set probe = "$&next"
  end
end
* the sign change lies between the last two codes: keep the one with the smaller |bow|,
* the lower one unless the upper is better by more than 10 uV (a voltmeter's resolution)
set code = $probe
if $steps gt 0
  let back = $probe - $step
  let lower = back
  let bow_lower = $bow_prev
  let bow_upper = $bow_last
  if $step lt 0
    let lower = $probe
    let bow_lower = $bow_last
    let bow_upper = $bow_prev
  end
  let pick = lower + (abs(bow_upper) lt abs(bow_lower) - 10e-6)
  set code = "$&pick"
end
alter vpol dc = $vdd12_text
echo "trim_code = $code"
