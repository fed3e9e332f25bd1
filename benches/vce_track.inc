*-------------------------------------------------------------------------------
* vce_track.inc  largest npn13G2 VCE of the last DC analysis (inside .control)
*-------------------------------------------------------------------------------
* Keeps the largest magnitude seen so far in $vce_max (set to 0 by the caller before
* the first analysis); max(a, b) = (a + b + |a - b|)/2.
.include $ROOT/benches/vce_lets.inc
let vce_seen = $vce_max
let vce_now = vecmax(abs(q5p))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q5n))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q7p))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q7n))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(qrep))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q11))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q12))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q13))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q14))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(l1n))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(l1p))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(l2n))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(l2p))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q9))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q10))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q1))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q2))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q3))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(q4))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(qcl))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(qfa))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(qfa2))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(qfb))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
let vce_now = vecmax(abs(qfc))
let vce_seen = (vce_seen + vce_now + abs(vce_seen - vce_now))/2
set vce_max = "$&vce_seen"
