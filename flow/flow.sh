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

# Write the routed block with its power pins, and give its names the form ngspice reads
test -s "$results/6_final.odb"
CDL_ODB="$results/6_final.odb" CDL_OUT="$work/lonchop_tctl.cdl" openroad -no_init -exit flow/write_cdl.tcl
python3 flow/cdl_spice.py "$work/lonchop_tctl.cdl" -o "$work/lonchop_tctl.sp"

# Compile the routed block as logic for the benches that run it through d_cosim
command -v iverilog >/dev/null || { echo "flow: iverilog is missing"; exit 1; }
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
test -s "$results/6_final.v"
python3 flow/tctl_logic.py "$work/lonchop_tctl.cdl" --masters "$FLOW_HOME/platforms/sky130hd/cdl/sky130hd.cdl" \
  --vvp '$ROOT/build/flow/lonchop_tctl_logic.vvp' \
  --verilog "$work/lonchop_tctl_logic.v" --spice "$work/lonchop_tctl_logic.sp"
rm -f "$work/lonchop_tctl_logic.vvp"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s lonchop_tctl_logic -o "$work/lonchop_tctl_logic.vvp" \
  "$work/lonchop_tctl_logic.v" "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
test -s "$work/lonchop_tctl_logic.vvp"
echo "flow: logic form in $work/lonchop_tctl_logic.vvp"
