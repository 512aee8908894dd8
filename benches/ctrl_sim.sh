#!/usr/bin/env bash
# usage: benches/ctrl_sim.sh BENCH FIGURE, e.g. ctrl_bench failures, ctrl_reset unknown_outputs
set -uo pipefail
bench=$1
figure=$2
dir=${SIGNOFF_DIR:-build/ctrl}/$bench
mkdir -p "$dir" || exit 1
for tool in iverilog vvp; do
  command -v $tool >/dev/null || { echo "error: $tool not found"; exit 1; }
done
if ! iverilog -g2012 -Wall -Wno-timescale -o "$dir/$bench.vvp" rtl/avelo_ctrl.sv "benches/$bench.sv" > "$dir/compile.log" 2>&1; then
  cat "$dir/compile.log"
  echo "error: $bench did not compile"
  exit 1
fi
cat "$dir/compile.log"
vvp -n "$dir/$bench.vvp" > "$dir/sim.log" 2>&1
status=$?
cat "$dir/sim.log"
[ $status -eq 0 ] || { echo "error: vvp ended with status $status"; exit 1; }
grep -q '^FATAL\|^ERROR\|^error' "$dir/sim.log" && { echo "error: $bench stopped"; exit 1; }
[ "$(grep -c "^$figure = [0-9][0-9]*\$" "$dir/sim.log")" -eq 1 ] || { echo "error: no single '$figure = N' line"; exit 1; }
exit 0
