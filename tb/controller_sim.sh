#!/usr/bin/env bash
# Test controller bench, RTL and routed gate netlist
set -euo pipefail

out=${SIGNOFF_DIR:-build/tctl_bench}
netlist=build/flow/results/sky130hd/lonchop_tctl/base/6_final.v
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"
test -s "$netlist" || { echo "controller_sim: missing $netlist, run make flow"; exit 1; }

# Build both levels
iverilog -g2012 -o "$out/tb_rtl.vvp" tb/tctl_tb.sv rtl/lonchop_tctl.sv
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/tb_gate.vvp" \
  tb/tctl_tb.sv "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"

# Run both and add up their counts
total_checks=0
total_failures=0
for level in rtl gate; do
  echo "controller_sim: $level"
  vvp -n "$out/tb_$level.vvp" > "$out/tb_$level.log"
  grep -v ' = ' "$out/tb_$level.log" || true
  checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$out/tb_$level.log")
  failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$out/tb_$level.log")
  test -n "$checks" && test -n "$failures" || { echo "controller_sim: no counts from $level"; exit 1; }
  echo "failures_$level = $failures"
  total_checks=$((total_checks + checks))
  total_failures=$((total_failures + failures))
done

echo "checks = $total_checks"
echo "failures = $total_failures"
