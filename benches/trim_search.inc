*-------------------------------------------------------------------------------
* trim_search.inc  the tester's trim search (inside .control)
*-------------------------------------------------------------------------------
* At 27 C and 3.3 V, whatever the corner, a successive approximation over the six
* trim bits zeroes the even-order bow of the DC transfer, bow = V(+200 mV) + V(-200 mV)
* - 2 V(0) at pol 1, read through the IF pins. Each trial is a DC sweep of the three
* levels (source vx of dc_tester.inc); the sample keeps its mismatch across the resets.
* Leaves the code in $code and the corner's supplies and temperature in $vdd_text,
* $vdd12_text and $temp_text.

* the corner's supplies and temperature, restored after the search
let vdd_corner = @vcc[dc]
let vdd12_corner = @vdd12[dc]
set vdd_text = "$&vdd_corner"
set vdd12_text = "$&vdd12_corner"
set temp_text = $temp

* successive approximation at 27 C, 3.3 V: the bow rises with the code, so a trial
* with a negative bow is kept; then the nearer of the last code and the next one wins
set code = 0
set bit = 32
set bow_lo = 0
set bow_hi = 0
set hi_known = 0
while $bit gt 0
  let trial = $code + $bit
  set trial_text = "$&trial"
  alterparam trim_code = $trial_text
  alterparam vdd = 3.3
  alterparam vdd12 = 1.2
  reset
  option temp = 27
  save v(ifp) v(ifn)
  dc vx -0.2 0.2 0.2
  let vif = v(ifp) - v(ifn)
  let v_neg = vif[0]
  let v_zero = vif[1]
  let v_pos = vif[2]
  let bow = v_pos + v_neg - 2*v_zero
  echo "trim trial $trial_text bow $&bow"
  if bow lt 0
    set code = $trial_text
    set bow_lo = "$&bow"
    set hi_known = 0
  else
    if $bit eq 1
      set bow_hi = "$&bow"
      set hi_known = 1
    end
  end
  let half = floor($bit/2)
  set bit = "$&half"
end
let next = $code + 1
set next_text = "$&next"
if ($hi_known eq 0) and (next le 63)
  alterparam trim_code = $next_text
  reset
  option temp = 27
  save v(ifp) v(ifn)
  dc vx -0.2 0.2 0.2
  let vif = v(ifp) - v(ifn)
  let v_neg = vif[0]
  let v_zero = vif[1]
  let v_pos = vif[2]
  let bow = v_pos + v_neg - 2*v_zero
  echo "trim trial $next_text bow $&bow"
  set bow_hi = "$&bow"
  set hi_known = 1
end
if ($hi_known eq 1) and ($code gt 0)
  if abs($bow_hi) lt abs($bow_lo)
    set code = $next_text
  end
end
echo "trim_code = $code"
