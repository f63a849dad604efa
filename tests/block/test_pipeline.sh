#!/usr/bin/env bash
# The pipeline testbench must pass the block and fail each broken copy of it for the right reason.
set -uo pipefail
cd "$(dirname "$0")/../.."
failures=0
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

report() {
  local verdict=$1 name=$2 detail=$3
  echo "$verdict $name: $detail"
  [[ $verdict == PASS ]] || failures=$((failures + 1))
}

# Copy the block to $work/NAME/block/kr408_block.v and apply a sed edit that must change it.
variant() {
  local name=$1 edit=$2
  mkdir -p "$work/$name/block"
  cp block/kr408_block.v "$work/$name/block/kr408_block.v"
  [[ -z $edit ]] && return 0
  sed -i "$edit" "$work/$name/block/kr408_block.v"
  ! cmp -s block/kr408_block.v "$work/$name/block/kr408_block.v"
}

expect_pass() {
  local name=$1 output status
  output=$(scripts/block_sim.sh "$work/$name/block/kr408_block.v" "$work/$name/sim" 2>&1)
  status=$?
  if [[ $status -eq 0 ]] && grep -qx 'PIPELINE PASS: 10 tokens' <<<"$output"; then
    report PASS "$name" "$(grep -m1 '^PIPELINE' <<<"$output")"
  else
    report FAIL "$name" "exit $status, output: $output"
  fi
}

expect_failure() {
  local name=$1 pattern=$2 netlist=${3:-$work/$1/block/kr408_block.v} output status line
  output=$(scripts/block_sim.sh "$netlist" "$work/$name/sim" 2>&1)
  status=$?
  line=$(grep -m1 -E "$pattern" <<<"$output")
  if [[ $status -ne 0 && -n $line ]] && ! grep -q 'PIPELINE PASS' <<<"$output"; then
    report PASS "$name" "exit $status, $line"
  else
    report FAIL "$name" "exit $status, expected /$pattern/, output: $output"
  fi
}

# CLEAN BLOCK
variant clean ""
expect_pass clean

# TAP AND FILL INSTANCES
if variant tapfill 's/^endmodule/    kr408__tap_1 TAP_0 ();\n    kr408__fill_1 FILLER_0 ();\n    kr408__fill_2 FILLER_1 ();\nendmodule/'; then
  expect_pass tapfill
else
  report FAIL tapfill "could not add the instances"
fi

# LOST TOKEN
variant lost_token ""
if patch -s -p1 -d "$work/lost_token" <tests/faults/block_lost_token.patch; then
  expect_failure lost_token '^PIPELINE FAIL: token [0-9]+ did not reach req_out within [0-9]+ clock cycles$'
else
  report FAIL lost_token "tests/faults/block_lost_token.patch does not apply"
fi

# OTHER BROKEN BLOCKS
if variant floating_acknowledge 's/ack_inv2 (\.A(y3)/ack_inv2 (.A()/'; then
  expect_failure floating_acknowledge '^PIPELINE FAIL: (y2|ack2) is [xz] at [0-9.]+ ns$'
else
  report FAIL floating_acknowledge "could not disconnect ack_inv2"
fi
if variant contention 's/ack_inv4 (\.A(ack_in)/ack_inv4 (.A(clash)/; s/^\(    wire ck_buf, ck_n;\)/\1\n    wire clash;\n    assign clash = ack_in;\n    assign clash = req_in;/'; then
  expect_failure contention '^PIPELINE FAIL: ack4 is x at [0-9.]+ ns$'
else
  report FAIL contention "could not join ack_in and req_in"
fi
if variant ungated 's/\.CK(ck_buf), \.CKN(ck_n)/.CK(1'"'"'b1), .CKN(1'"'"'b0)/'; then
  expect_failure ungated '^PIPELINE FAIL: y4 moved at [0-9.]+ ns while CK was low$'
else
  report FAIL ungated "could not tie the gate open"
fi
if variant clock_on_req_out 's/req_drv (\.A(y4)/req_drv (.A(CK)/'; then
  expect_failure clock_on_req_out '^PIPELINE FAIL: req_out moved [0-9]+ times for [0-9]+ tokens$'
else
  report FAIL clock_on_req_out "could not drive req_out from CK"
fi
if variant clock_on_ack_out 's/ack_drv (\.A(y0)/ack_drv (.A(CK)/'; then
  expect_failure clock_on_ack_out '^PIPELINE FAIL: ack_out moved '
else
  report FAIL clock_on_ack_out "could not drive ack_out from CK"
fi

# TIME-OUT LIMIT
# The clean run's longest latency must pass as the limit and fail one cycle below it.
image=$work/clean/sim/tb_pipeline.vvp
longest=$(vvp -n "$image" | sed -n 's/^longest latency \([0-9]*\) clock cycles.*/\1/p')
if [[ -z $longest ]]; then
  report FAIL timeout "no longest latency in the clean run"
elif ((longest < 2)); then
  report FAIL timeout "longest latency is $longest cycles, too short to test one below it"
else
  output=$(vvp -n "$image" +timeout_cycles="$longest" 2>&1)
  if [[ $? -eq 0 ]] && grep -qx 'PIPELINE PASS: 10 tokens' <<<"$output"; then
    report PASS timeout_at_longest "limit $longest passes"
  else
    report FAIL timeout_at_longest "limit $longest, output: $output"
  fi
  below=$((longest - 1))
  output=$(vvp -n "$image" +timeout_cycles="$below" 2>&1)
  line=$(grep -m1 -E "^PIPELINE FAIL: token [0-9]+ did not reach req_out within $below clock cycles$" <<<"$output")
  if [[ $? -eq 0 && -n $line ]]; then
    report PASS timeout_below_longest "limit $below, $line"
  else
    report FAIL timeout_below_longest "limit $below, output: $output"
  fi
fi
output=$(vvp -n "$image" +timeout_cycles=0 2>&1)
line=$(grep -m1 '^PIPELINE FAIL: timeout_cycles must be at least 1' <<<"$output")
if [[ -n $line ]]; then
  report PASS timeout_zero "$line"
else
  report FAIL timeout_zero "output: $output"
fi

# BAD NETLISTS
expect_failure missing_netlist '^block_sim: no netlist ' "$work/absent.v"
variant garbled 's/^endmodule//'
expect_failure garbled '^block_sim: iverilog failed on '

exit $((failures > 0))
