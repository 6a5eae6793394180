#!/usr/bin/env bash
# Embrix logic through the kit's ORFS flow: flow/run.sh WORK_FOLDER
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
case "$work/" in
  "$(realpath "$FLOW_HOME")"/*) echo "run.sh: the work folder must lie outside FLOW_HOME" >&2; exit 1 ;;
esac

# The machine's PDK names another kit.
export PLATFORM=ihp-sg13g2
export NUM_CORES=${NUM_CORES:-1}

mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish

# Sign-off timing, one corner loaded at a time
results="$work/results/$PLATFORM/embrix_logic/base"
reports="$work/reports/$PLATFORM/embrix_logic/base"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  EMBRIX_CORNER=$corner EMBRIX_LIBERTY="$liberty/$lib" EMBRIX_RESULTS="$results" \
    EMBRIX_SDC="$here/embrix_logic.sdc" EMBRIX_APPLIED_SDC="$reports/6_timing_$corner.sdc" \
    openroad -no_init -no_splash -exit "$here/timing.tcl" > "$reports/6_timing_$corner.rpt"
done
