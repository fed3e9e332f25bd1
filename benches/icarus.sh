#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# icarus.sh  compiles and runs one self-checking Icarus bench, prints its figure
# ---------------------------------------------------------------------------
# Usage: bash benches/icarus.sh TOP FIGURE PREFIX SOURCE...
#   TOP     the bench's top module; SOURCE paths are relative to the project's root
#   FIGURE  the bench prints "FIGURE = N" once; N must equal its lines that begin with
#           PREFIX (one a finding), which are printed with its "note: " lines
# Works in $SIGNOFF_DIR when set, else in a temporary folder. Prints no figure and exits
# non-zero when compiling or running fails or the figure is missing, repeated or
# disagrees with the finding lines.
set -u
if [ $# -lt 4 ]; then
  echo "usage: icarus.sh TOP FIGURE PREFIX SOURCE..." >&2
  exit 2
fi
top=$1 name=$2 prefix=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)
sources=()
for s in "$@"; do sources+=("$root/$s"); done
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=$(mktemp -d)
  trap 'rm -rf "$dir"' EXIT
fi
cd "$dir" || exit 1

if ! iverilog -g2012 -o "$top.vvp" -s "$top" "${sources[@]}" > "${top}_compile.log" 2>&1; then
  cat "${top}_compile.log" >&2
  echo "$top: compile failed" >&2
  exit 1
fi
if ! vvp -n "$top.vvp" > "${top}_sim.log" 2>&1; then
  tail -n 20 "${top}_sim.log" >&2
  echo "$top: simulation failed" >&2
  exit 1
fi

figure=$(grep -E "^$name = [0-9]+\$" "${top}_sim.log")
if [ "$(printf '%s\n' "$figure" | grep -c .)" -ne 1 ]; then
  tail -n 20 "${top}_sim.log" >&2
  echo "$top: no single line '$name = N'" >&2
  exit 1
fi
lines=$(grep -c -F -- "$prefix" <(grep -v "^$name = " "${top}_sim.log" | cut -c1-${#prefix}))
if [ "$lines" -ne "${figure#"$name = "}" ]; then
  echo "$top: $lines lines beginning '$prefix' against the figure's ${figure#"$name = "}" >&2
  exit 1
fi
grep -v "^$name = " "${top}_sim.log" | grep -E "^(note: |$(printf '%s' "$prefix" | sed 's/[][\.*^$]/\\&/g'))" || true
echo "$figure"
