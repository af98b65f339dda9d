#!/usr/bin/env bash
# Usage: flow/run.sh [WORK_DIR]   (default $SIGNOFF_DIR/flow, else build/flow); NUM_CORES=2
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
if [ -n "${1:-}" ]; then work="$1"; elif [ -n "${SIGNOFF_DIR:-}" ]; then work="$SIGNOFF_DIR/flow"; else work="$root/build/flow"; fi
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${PDK_ROOT:?PDK_ROOT is not set}" "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=/tmp                      # yosys-abc hangs under a long TMPDIR
design=ormtia_seq
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$work/results/sky130hd/$design/base"

step() {   # step NAME LOG COMMAND...: run, keep the log, show its tail on failure
  local name="$1" log="$2"; shift 2
  local start=$SECONDS
  if ! "$@" > "$log" 2>&1; then
    tail -30 "$log" >&2
    echo "seq_flow: $name failed; see $log" >&2
    exit 1
  fi
  echo "# $name: $((SECONDS - start)) s"
}

# FLOW FROM NOTHING
rm -rf "$work"/{logs,objects,reports,results,drc,lvs}
cd "$work"
step "ORFS flow" "$work/flow.log" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" finish

# TIMING, ANTENNAS AND THE NETLIST FOR LVS
mkdir -p "$work/reports"
step "timing and antenna reports" "$work/reports/reports.log" \
  env RESULTS="$results" OUT="$work/reports" \
  LIB_SLOW="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" LIB_FAST="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
  openroad -no_init -exit "$root/flow/reports.tcl"

# DRC: KLayout's sky130 deck, front end, back end and grid, one thread
mkdir -p "$work/drc"
step "DRC input" "$work/drc/drc_input.log" \
  "${PYTHON_EXE:-python3}" "$root/flow/drc_input.py" "$results/6_final.gds" "$work/drc/drc.gds" "$design"
step "KLayout DRC" "$work/drc/drc.log" \
  klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
  -rd input="$work/drc/drc.gds" -rd top_cell="$design" -rd report="$work/drc/drc.lyrdb" \
  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1

# LVS: Magic extracts the routed GDS, netgen compares it with the flow's netlist
mkdir -p "$work/lvs"
cd "$work/lvs"
cat > extract.tcl <<EOF
crashbackups stop
drc off
gds read $results/6_final.gds
load $design
select top cell
extract path .
extract all
ext2spice lvs
ext2spice -o ${design}_layout.spice $design
puts "EXTRACTION FINISHED"
quit -noprompt
EOF
step "Magic extraction" "$work/lvs/extract.log" \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract.tcl
grep -q '^EXTRACTION FINISHED' extract.log || { echo "seq_flow: Magic stopped early; see $work/lvs/extract.log" >&2; exit 1; }
cat > lvs.tcl <<EOF
set layout [readnet spice ${design}_layout.spice]
set source [readnet spice $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $work/reports/${design}_lvs.v \$source
lvs "\$layout $design" "\$source $design" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.rpt -json
EOF
step "netgen LVS" "$work/lvs/netgen.log" netgen -batch source lvs.tcl

# FIGURES
cd "$root"
python3 "$root/flow/figures.py" "$work"
