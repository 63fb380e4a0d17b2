#!/usr/bin/env bash
# flow/run.sh BUILD_FOLDER
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
[ $# -eq 1 ] || { echo "usage: flow/run.sh BUILD_FOLDER" >&2; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# abc hangs under a longer TMPDIR
export TMPDIR=/tmp

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

# both corners with the derate, on the routed block and its extracted parasitics
results="$work/results/ihp-sg13g2/trim_search/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
RESULTS="$results" SDC="$flow/constraint.sdc" \
  SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -exit -no_init "$flow/final_timing.tcl" > "$work/final_timing.log" 2>&1 \
  || { tail -n 30 "$work/final_timing.log" >&2; exit 1; }
