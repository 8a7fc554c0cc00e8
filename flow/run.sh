#!/bin/bash
# the search logic through the stock OpenROAD flow
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-build/flow}")
cores=${FLOW_CORES:-2}
platform=$FLOW_HOME/platforms/ihp-sg13g2
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" PROJECT_FLOW="$flow" WORK_HOME="$work" \
  NUM_CORES="$cores" > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; exit 1; }

results=$work/results/ihp-sg13g2/tislew_sar/base
logs=$work/logs/ihp-sg13g2/tislew_sar/base

violations=$("$flow/route_violations.sh" "$logs/5_2_route.log")
echo "route_violations = $violations"

# one corner loaded at a time, with the flow's own parasitics
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIBERTY=$liberty RESULTS=$results CORNER=$corner \
    openroad -no_init -no_splash -exit "$flow/slack.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log" >&2; exit 1; }
  grep -E "^(setup|hold)_slack_${corner}_ns = " "$work/sta_$corner.log"
done
