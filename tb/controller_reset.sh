#!/usr/bin/env bash
# Test controller reset test, RTL and gate level
set -euo pipefail

out=${SIGNOFF_DIR:-build/tctl_reset}
netlist=build/flow/results/sky130hd/lonchop_tctl/base/6_final.v
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"
test -s "$netlist" || { echo "controller_reset: missing $netlist, run make flow"; exit 1; }

# Build both levels
iverilog -g2012 -o "$out/reset_rtl.vvp" tb/tctl_reset_tb.sv rtl/lonchop_tctl.sv
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/reset_gate.vvp" \
  tb/tctl_reset_tb.sv "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"

# Run both and add up their counts
total_unknown=0
total_wrong=0
for level in rtl gate; do
  echo "controller_reset: $level"
  vvp -n "$out/reset_$level.vvp" > "$out/reset_$level.log"
  grep -v ' = ' "$out/reset_$level.log" || true
  unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$out/reset_$level.log")
  wrong=$(sed -n 's/^wrong_outputs = \([0-9]*\)$/\1/p' "$out/reset_$level.log")
  test -n "$unknown" && test -n "$wrong" || { echo "controller_reset: no counts from $level"; exit 1; }
  echo "unknown_outputs_$level = $unknown"
  total_unknown=$((total_unknown + unknown))
  total_wrong=$((total_wrong + wrong))
done

echo "wrong_outputs = $total_wrong"
echo "unknown_outputs = $total_unknown"
