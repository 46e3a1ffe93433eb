#!/usr/bin/env bash
# eurypa control logic through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/eurypa_ctrl/base
logs=$work/logs/ihp-sg13g2/eurypa_ctrl/base

for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no OpenROAD-flow-scripts in $FLOW_HOME"; exit 1; }

# start clean, outside the flow's own tree
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log "$work"/slack_*.log "$work"/ctrl.sp
mkdir -p "$work"
cd "$work"

# synthesis, floorplan, place, route and the final database
# The flow's own make lvs fails as installed, so it is not run here.
echo "flow: synthesis, floorplan, place, route and finish in build/flow"
started=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" EURYPA_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1 || {
  tail -30 flow.log
  echo "error: the flow stopped, see build/flow/flow.log"
  exit 1
}
echo "flow: finished in $(( $(date +%s) - started )) s"

# read the router's violation count
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || { echo "error: no violation count in 5_2_route.json"; exit 1; }
[[ $violations =~ ^[0-9]+$ ]] || { echo "error: unreadable violation count '$violations'"; exit 1; }

# time each corner alone, with the routed parasitics
worst_slack() {
  local corner=$1 lib=$2 log=$work/slack_$1.log
  TECH_LEF=$platform/lef/sg13g2_tech.lef SC_LEF=$platform/lef/sg13g2_stdcell.lef CORNER_LIB=$lib \
    FINAL_DIR=$results openroad -exit -no_init "$root/flow/slack.tcl" > "$log" 2>&1 || {
    tail -20 "$log" >&2
    echo "error: timing at the $corner corner failed" >&2
    return 1
  }
  local setup hold
  setup=$(awk '/^worst slack max/ {print $4}' "$log")
  hold=$(awk '/^worst slack min/ {print $4}' "$log")
  if ! [[ $setup =~ ^-?[0-9.]+$ && $hold =~ ^-?[0-9.]+$ ]]; then
    echo "error: no worst slack in $log" >&2
    return 1
  fi
  echo "flow: $corner corner, setup slack $setup ns, hold slack $hold ns" >&2
  awk -v a="$setup" -v b="$hold" 'BEGIN {print (a < b ? a : b)}'
}
slow=$(worst_slack slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(worst_slack fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")

# write the SPICE view of the routed cells
python3 "$root/flow/netlist.py" "$results/6_final.v" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$work/ctrl.sp"

echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
