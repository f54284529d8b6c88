#!/usr/bin/env bash
# ============================================================================
# run.sh  wake-up sequencer from RTL to routed figures
# ============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
PYTHON="${PYTHON:-python3}"

# "cells" runs the stock flow alone into build/sequencer and writes the routed
# netlist on the kit's cell netlists there, for the transistor testbenches.
MODE="${1:-figures}"
case "$MODE" in
  figures) WORK=build/flow ;;
  cells)   WORK=build/sequencer ;;
  *)       echo "usage: run.sh [figures|cells]" >&2; exit 2 ;;
esac

PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2"
RESULTS="$WORK/results/ihp-sg13g2/wakeup_sequencer/base"
TIMING="$WORK/timing"
CELL_SPICE="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SLOW_LIBERTY="$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIBERTY="$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

# ----------------------------------------------------------------------------
# Tools and inputs
# ----------------------------------------------------------------------------

for tool in make openroad yosys klayout "$PYTHON"; do
  command -v "$tool" > /dev/null || { echo "run.sh: missing tool $tool" >&2; exit 1; }
done
for file in "$FLOW_HOME/Makefile" "$SLOW_LIBERTY" "$FAST_LIBERTY" "$PLATFORM_DIR/rcx_patterns.rules" \
            "$CELL_SPICE"; do
  [ -f "$file" ] || { echo "run.sh: missing file $file" >&2; exit 1; }
done

# A failed step prints the end of its log on stderr, since stdout carries
# only the figures.
step() {
  local log="$1"
  shift
  if ! "$@" > "$log" 2>&1; then
    echo "run.sh: step failed, see $log" >&2
    tail -n 40 "$log" >&2
    exit 1
  fi
}

rm -rf "$WORK"
mkdir -p "$WORK"

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# The caller's make settings stay out of the flow's own make.
step "$WORK/flow.log" env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$WORK" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES=2 finish

if [ "$MODE" = cells ]; then
  "$PYTHON" -m flow.spice_netlist "$RESULTS/6_final.v" "$CELL_SPICE" "$WORK/wakeup_sequencer_cells.spice"
  exit 0
fi

# ----------------------------------------------------------------------------
# Timing at each corner
# ----------------------------------------------------------------------------

# One corner is loaded in each session, as at sign-off.
mkdir -p "$TIMING"
timing() {
  local corner="$1" liberty="$2" scale="$3"
  step "$TIMING/$corner.log" env \
    SEQUENCER_CORNER="$corner" SEQUENCER_LIBERTY="$liberty" SEQUENCER_RC_SCALE="$scale" \
    SEQUENCER_RESULTS="$RESULTS" SEQUENCER_OUTPUT="$TIMING" SEQUENCER_SDC=flow/constraint.sdc \
    SEQUENCER_RCX_RULES="$PLATFORM_DIR/rcx_patterns.rules" \
    openroad -no_init -exit -threads 2 flow/timing.tcl
}

timing slow "$SLOW_LIBERTY" 1.11
timing fast "$FAST_LIBERTY" 0.89

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

"$PYTHON" -m measurement.flow_report "$WORK"
