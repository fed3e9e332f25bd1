#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  zm_seq through the stock OpenROAD flow: violations, slack
# -----------------------------------------------------------------------------
# Runs $FLOW_HOME's flow on a copy of rtl/zm_seq.sv and flow/zm_seq in build/flow,
# then prints route_violations (the detailed router's last count), setup_slack_ns
# and hold_slack_ns (worst of the slow and the fast corner, each timed alone on the
# routed design with its extracted wires and a 5 % derate). Any failed step, missing
# report or unread number: no figure, exit 1.
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
design=$work/zm_seq
fail() { echo "flow/run.sh: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
command -v openroad >/dev/null || fail "openroad not found"

# copy of the sources for this run
rm -rf "$work"
mkdir -p "$design"
cp rtl/zm_seq.sv flow/zm_seq/config.mk flow/zm_seq/constraint.sdc \
   flow/zm_seq/make_tracks.tcl flow/zm_seq/fastroute.tcl flow/zm_seq/post_cts.tcl "$design/"

# stock flow, synthesis to the final layout; a time-out is a failure
platform=ihp-sg13g2
logs=$work/logs/$platform/zm_seq/base
reports=$work/reports/$platform/zm_seq/base
results=$work/results/$platform/zm_seq/base
start=$(date +%s)
if ! timeout 1200 make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" \
       FLOW_VARIANT=base NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow failed or timed out (build/flow/flow.log)"
fi
echo "flow: $(( $(date +%s) - start )) s" >&2

# route violations: the detailed router's final count (its report must agree),
# plus the nets that break the antenna rule after routing
route_log=$logs/5_2_route.log
drc_rpt=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "no detailed-routing log"
[ -f "$drc_rpt" ] || fail "no detailed-routing DRC report"
drc=$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/' || true)
[[ "$drc" =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
listed=$(grep -c 'violation type' "$drc_rpt" || true)
[ "$listed" -eq "$drc" ] || fail "router log says $drc violations, its report lists $listed"
antenna=$(grep -E 'ANT-0002\] Found [0-9]+ net violations' "$route_log" | tail -n 1 | sed -E 's/.*Found ([0-9]+) net.*/\1/' || true)
[[ "$antenna" =~ ^[0-9]+$ ]] || fail "no antenna count in $route_log"
violations=$(( drc + antenna ))
echo "routing: $drc DRC, $antenna antenna violations" >&2

# slack at each corner alone, on the final layout
[ -f "$results/6_final.odb" ] || fail "no final layout"
setup=""; hold=""
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib; rc=1.1 ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib; rc=0.9 ;;
  esac
  log=$work/sta_$corner.log
  if ! ZM_ODB=$results/6_final.odb ZM_LIB=$FLOW_HOME/platforms/$platform/lib/$lib \
       ZM_RULES=$FLOW_HOME/platforms/$platform/rcx_patterns.rules ZM_RC=$rc \
       ZM_SPEF=$work/zm_seq_$corner.spef ZM_SDC=$design/constraint.sdc \
       timeout 300 openroad -no_init -no_splash -threads 2 -exit flow/sta.tcl > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at the $corner corner failed (build/flow/sta_$corner.log)"
  fi
  s=$(sed -nE 's/^setup_slack_ns = (-?[0-9]+\.[0-9]+)$/\1/p' "$log")
  h=$(sed -nE 's/^hold_slack_ns = (-?[0-9]+\.[0-9]+)$/\1/p' "$log")
  [ -n "$s" ] && [ -n "$h" ] || fail "no slack read at the $corner corner"
  echo "$corner: setup $s ns, hold $h ns" >&2
  setup=$(python3 -c "print(min(float(x) for x in '$setup $s'.split()))")
  hold=$(python3 -c "print(min(float(x) for x in '$hold $h'.split()))")
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
