#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/tripler_ctrl/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# the flow's own make runs alone: a caller's parallel make flags broke its floorplan step
unset MAKEFLAGS MFLAGS MAKELEVEL

# synthesis to the final design, without LVS because make lvs fails as installed
nice make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

# worst slack, one corner per session
# both corners take 6_final.spef, the flow's own extraction with the platform's nominal rules
declare -A liberty=(
  [slow]=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  RESULTS="$results" LIBERTY="${liberty[$corner]}" SDC="$root/flow/tripler_ctrl.sdc" \
    nice openroad -exit -no_init -threads 2 "$root/flow/slack.tcl" > "$work/slack_$corner.log"
done
