#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# seq_tb.sh  runs the sequencer's self-checking bench in Icarus
# ---------------------------------------------------------------------------
# Works in $SIGNOFF_DIR when set, else in a temporary folder. Prints the failed checks
# and "failures = N"; prints no figure and exits non-zero when compiling or running
# fails or the bench's figure is missing or disagrees with its failure lines.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' EXIT
fi
cd "$dir" || exit 1

if ! iverilog -g2012 -o seq_tb.vvp -s seq_tb \
     "$root/benches/seq_tb.sv" "$root/rtl/zm_seq.sv" "$root/model/zanda_mixer.sv" \
     > seq_tb_compile.log 2>&1; then
  cat seq_tb_compile.log >&2
  echo "seq_tb: compile failed" >&2
  exit 1
fi
if ! vvp -n seq_tb.vvp > seq_tb_sim.log 2>&1; then
  tail -n 20 seq_tb_sim.log >&2
  echo "seq_tb: simulation failed" >&2
  exit 1
fi

figure=$(grep -E '^failures = [0-9]+$' seq_tb_sim.log)
if [ "$(printf '%s\n' "$figure" | grep -c .)" -ne 1 ]; then
  tail -n 20 seq_tb_sim.log >&2
  echo "seq_tb: no single figure line" >&2
  exit 1
fi
lines=$(grep -c '^FAIL ' seq_tb_sim.log)
if [ "$lines" -ne "${figure#failures = }" ]; then
  echo "seq_tb: $lines failure lines against the figure's ${figure#failures = }" >&2
  exit 1
fi
grep '^FAIL ' seq_tb_sim.log
echo "$figure"
