#!/usr/bin/env bash
# Compile and run one trim-register testbench in Icarus: benches/reg_sim.sh BENCH.sv FIGURE...
set -u

bench=$1
shift
top=$(basename "$bench" .sv)
dir=${SIGNOFF_DIR:-build/reg_sim}
mkdir -p "$dir"

iverilog -g2012 -Wall -Wno-timescale -I "$(dirname "$bench")" -o "$dir/$top.vvp" -s "$top" rtl/sadmpd_reg.sv "$bench" ||
  { echo "$top: compile failed" >&2; exit 1; }

# The bench stops itself well before this time-out, so hitting it means a hang.
timeout 300 vvp -n "$dir/$top.vvp" >"$dir/$top.log" 2>&1
status=$?
cat "$dir/$top.log"
if [ "$status" -ne 0 ]; then
  echo "$top: simulation ended with status $status" >&2
  exit 1
fi

# every figure exactly once, or the run did not finish as written
for figure in "$@"; do
  count=$(grep -cE "^$figure = [0-9]+$" "$dir/$top.log")
  if [ "$count" -ne 1 ]; then
    echo "$top: $count lines of '$figure = N' in the log, expected one" >&2
    exit 1
  fi
done
