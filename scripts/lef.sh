#!/usr/bin/env bash
# Magic has crashed now and then (SIGSEGV in lef write, after its MASKHINTS warnings) on a cell that
# it writes fine on the next run. The crashes came while several Magic processes wrote LEF at once
# (20 of 204 runs with three at a time, none of 51 run one at a time, in the mutant score runs), so
# LEF writes take turns on a lock in build/, and a crash is still retried once; a second failure
# stands.
set -u
[[ $# -eq 3 ]] || { echo "usage: $0 MAG_FOLDER CELL LEF_FOLDER" >&2; exit 2; }
mkdir -p "$3"
log=$3/$2.lef.log
lock=$(dirname "$0")/../build/lef.lock
mkdir -p "$(dirname "$lock")"
run() {
  flock "$lock" magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" scripts/lef.tcl "$@" \
    >"$log" 2>&1
}
run "$@" && exit 0
status=$?
if [[ $status -ge 128 ]]; then
  echo "lef.sh: Magic stopped with signal $((status - 128)) on $2, retrying once" >&2
  run "$@" && exit 0
  status=$?
fi
echo "lef.sh: no LEF for $2 (exit $status, see $log)" >&2
exit "$status"
