#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# seq_reset.sh  runs the sequencer's reset test in Icarus
# ---------------------------------------------------------------------------
# Works in $SIGNOFF_DIR when set, else in a temporary folder. Prints the unknown
# outputs and "unknown_outputs = N"; prints no figure and exits non-zero when compiling
# or running fails or the figure is missing.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' EXIT
fi
cd "$dir" || exit 1

if ! iverilog -g2012 -o seq_reset.vvp -s seq_reset \
     "$root/benches/seq_reset.sv" "$root/rtl/zm_seq.sv" > seq_reset_compile.log 2>&1; then
  cat seq_reset_compile.log >&2
  echo "seq_reset: compile failed" >&2
  exit 1
fi
if ! vvp -n seq_reset.vvp > seq_reset_sim.log 2>&1; then
  tail -n 20 seq_reset_sim.log >&2
  echo "seq_reset: simulation failed" >&2
  exit 1
fi

figure=$(grep -E '^unknown_outputs = [0-9]+$' seq_reset_sim.log)
if [ "$(printf '%s\n' "$figure" | grep -c .)" -ne 1 ]; then
  tail -n 20 seq_reset_sim.log >&2
  echo "seq_reset: no single figure line" >&2
  exit 1
fi
grep -E '^(unknown|reads of)' seq_reset_sim.log | grep -v '^unknown_outputs'
echo "$figure"
