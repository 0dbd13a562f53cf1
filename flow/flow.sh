#!/usr/bin/env bash
# Test controller flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=build/flow
results=$work/results/sky130hd/lonchop_tctl/base
mkdir -p "$work"

# Run the stock flow to the routed block and its KLayout DRC
echo "flow: stock OpenROAD flow into $work"
start=$(date +%s)
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
  NUM_CORES="${NUM_CORES:-2}" DESIGN_CONFIG="$root/flow/config.mk" TCTL_ROOT="$root" WORK_HOME="$root/$work" \
  ${FLOW_TARGET:-finish drc}
end=$(date +%s)
echo "flow: run time $((end - start)) s"
echo "flow_time_s = $((end - start))" > "$work/flow_time.txt"

# Convert the routed netlist to SPICE
test -s "$results/6_final.v"
python3 flow/netlist_spice.py "$results/6_final.v" -o "$work/lonchop_tctl.sp"
