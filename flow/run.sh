#!/usr/bin/env bash
# eurypa control logic through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
results=$work/results/ihp-sg13g2/eurypa_ctrl/base

for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no OpenROAD-flow-scripts in $FLOW_HOME"; exit 1; }

# start clean, outside the flow's own tree
rm -rf "$work"/{logs,objects,reports,results,drc} "$work"/flow.log "$work"/slack_*.log "$work"/ctrl.sp \
  "$work"/inputs.sha256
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

# write the SPICE view of the routed cells
python3 "$root/flow/netlist.py" "$results/6_final.v" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$work/ctrl.sp"

# stamp the build with its inputs, last, so that the flow bench reads only a finished build
(cd "$root" && sha256sum rtl/eurypa_ctrl.sv flow/config.mk flow/constraint.sdc) > "$work/inputs.sha256"
echo "flow: build complete in build/flow, which the flow bench reads"
