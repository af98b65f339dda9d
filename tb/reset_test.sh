#!/usr/bin/env bash
# Usage: tb/reset_test.sh [OUT_DIR]   (default $SIGNOFF_DIR, else build/reset-test)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/reset-test}}"
mkdir -p "$out"
cd "$out"
rm -f reset.vvp compile.log sim.log

# COMPILE
if ! iverilog -g2012 -Wall -o reset.vvp "$root/tb/ormtia_seq_reset.sv" "$root/rtl/ormtia_seq.sv" \
    > compile.log 2>&1; then
  cat compile.log >&2
  echo "reset test: iverilog failed" >&2
  exit 1
fi
if [ -s compile.log ]; then
  cat compile.log >&2
  echo "reset test: iverilog warned" >&2
  exit 1
fi

# RUN
if ! vvp -n reset.vvp > sim.log 2>&1; then
  cat sim.log >&2
  echo "reset test: vvp failed" >&2
  exit 1
fi
grep '^#' sim.log || true

# FIGURE: exactly one line, a whole number
lines=$(grep -c '^unknown_outputs = ' sim.log || true)
figure=$(grep '^unknown_outputs = ' sim.log | head -1)
if [ "$lines" != 1 ] || ! [[ "$figure" =~ ^unknown_outputs\ =\ [0-9]+$ ]]; then
  cat sim.log >&2
  echo "reset test: no single unknown_outputs line in sim.log" >&2
  exit 1
fi
echo "$figure"
