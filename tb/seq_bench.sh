#!/usr/bin/env bash
# Usage: tb/seq_bench.sh [OUT_DIR]   (default $SIGNOFF_DIR, else build/seq-bench)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/seq-bench}}"
mkdir -p "$out"
cd "$out"
rm -rf cosim ormtia_seq_check.so ormtia.osdi vlnggen.log openvaf.log sim.log

# SEQUENCER AND CHECKER (vlnggen names the library after its first .v file)
mkdir cosim
ln -s "$root/tb/ormtia_seq_check.sv" cosim/ormtia_seq_check.v
if ! (cd cosim && ngspice vlnggen ormtia_seq_check.v "$root/rtl/ormtia_seq.sv") > vlnggen.log 2>&1 \
    || [ ! -f cosim/ormtia_seq_check.so ]; then
  tail -20 vlnggen.log >&2
  echo "seq bench: vlnggen built no ormtia_seq_check.so" >&2
  exit 1
fi
cp cosim/ormtia_seq_check.so .

# MODEL
if ! openvaf "$root/model/ormtia.va" -o ormtia.osdi > openvaf.log 2>&1 || [ ! -f ormtia.osdi ]; then
  tail -20 openvaf.log >&2
  echo "seq bench: openvaf failed" >&2
  exit 1
fi

# RUN
printf 'set num_threads=1\n' > .spiceinit
if ! ngspice -b "$root/benches/seq_bench.sp" > sim.log 2>&1; then
  tail -20 sim.log >&2
  echo "seq bench: ngspice failed" >&2
  exit 1
fi
# a measure that finds no STEP pulse is counted by the deck; any other error is the bench's
if grep '^Error' sim.log | grep -v '^Error: measure  tstep  when' >&2; then
  echo "seq bench: ngspice reported errors (sim.log)" >&2
  exit 1
fi
grep -o 'seq_check: .*' sim.log | sed 's/^/# /' || true

# FIGURES: each exactly once, failures and its parts whole numbers
status=0
for name in logic_failures event_failures reading_failures failures steps dones err_db; do
  lines=$(grep -c "^$name = " sim.log || true)
  line=$(grep "^$name = " sim.log | head -1)
  if [ "$lines" != 1 ] || ! [[ "$line" =~ ^$name\ =\ [0-9.e+-]+$ ]]; then
    echo "seq bench: no single $name line in sim.log" >&2
    status=1
    continue
  fi
  if [[ "$name" == *failures ]] && ! [[ "$line" =~ ^$name\ =\ [0-9]+$ ]]; then
    echo "seq bench: $line is not a whole number" >&2
    status=1
    continue
  fi
  echo "$line"
done
exit $status
