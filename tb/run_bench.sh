#!/usr/bin/env bash
# Controller testbench on the RTL and the routed netlist
set -euo pipefail

if [ $# -lt 2 ]; then
  echo "usage: tb/run_bench.sh BENCH COUNT [COUNT ...]"
  exit 2
fi
bench=$1
shift
counts=("$@")

out=${SIGNOFF_DIR:-build/$bench}
netlist=build/flow/results/sky130hd/lonchop_tctl/base/6_final.v
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"
test -s "tb/$bench.sv" || { echo "$bench: missing tb/$bench.sv"; exit 1; }
test -s "$netlist" || { echo "$bench: missing $netlist, run make flow"; exit 1; }

# Build both levels
iverilog -g2012 -o "$out/${bench}_rtl.vvp" "tb/$bench.sv" rtl/lonchop_tctl.sv
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/${bench}_gate.vvp" \
  "tb/$bench.sv" "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"

# Run both and add up their counts
declare -A total
for name in "${counts[@]}"; do
  total[$name]=0
done
for level in rtl gate; do
  echo "$bench: $level"
  log="$out/${bench}_$level.log"
  vvp -n "$out/${bench}_$level.vvp" > "$log"
  grep -v ' = ' "$log" || true
  for name in "${counts[@]}"; do
    value=$(sed -n "s/^$name = \([0-9]*\)\$/\1/p" "$log")
    test -n "$value" || { echo "$bench: no $name from $level"; exit 1; }
    echo "${name}_$level = $value"
    total[$name]=$((total[$name] + value))
  done
done

for name in "${counts[@]}"; do
  echo "$name = ${total[$name]}"
done
