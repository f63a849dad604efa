#!/usr/bin/env bash
set -uo pipefail

fail() {
  echo "block_sim: $*" >&2
  exit 1
}

[[ $# -ge 1 && $# -le 2 ]] || { echo "usage: $0 NETLIST [WORKDIR]" >&2; exit 2; }
netlist=$1
workdir=${2:-build/block/sim}
view=views/kr408/verilog/kr408_sim.v
bench=block/tb_pipeline.v

[[ -f $netlist ]] || fail "no netlist $netlist"
[[ -f $view ]] || fail "no simulation view $view (run from the project root)"
[[ -f $bench ]] || fail "no testbench $bench (run from the project root)"
command -v iverilog >/dev/null || fail "iverilog is not on PATH"
command -v vvp >/dev/null || fail "vvp is not on PATH"
mkdir -p "$workdir" || fail "cannot create $workdir"

# COMPILE
# The view goes first so that its timescale also covers the netlist, which has none.
image=$workdir/tb_pipeline.vvp
rm -f "$image"
iverilog -g2012 -gspecify -o "$image" "$view" "$netlist" "$bench" \
  || fail "iverilog failed on $netlist"

# SIMULATE
output=$(vvp -n "$image" 2>&1)
status=$?
printf '%s\n' "$output"
[[ $status -eq 0 ]] || fail "simulation of $netlist failed (vvp exit $status)"
grep -qx 'PIPELINE PASS: [0-9]* tokens' <<<"$output" || fail "no PIPELINE PASS line for $netlist"
