#!/usr/bin/env bash
# Magic's `lef write -hide` reads uninitialised memory (valgrind shows it in lefWriteMacro on
# GeoClip and DBPaint, for the kit's own sky130_fd_sc_hd__fill_1 too) and now and then stops with
# SIGSEGV on a cell that it writes fine on the next run. Under make, 6 of 20 runs of one cell
# crashed at one time and none of 20 at another. LEF writes take turns on a lock in build/, and a
# crash is retried up to four more times; any other failure, or a fifth crash, stands. signoff's
# lef and rebuilt checks judge every LEF that comes out.
set -u
[[ $# -eq 3 ]] || { echo "usage: $0 MAG_FOLDER CELL LEF_FOLDER" >&2; exit 2; }
mkdir -p "$3"
log=$3/$2.lef.log
lock=$(dirname "$0")/../build/lef.lock
mkdir -p "$(dirname "$lock")"
# An empty input ends a Magic whose script stops short of its quit, which would otherwise wait for commands
# while it holds the lock.
run() {
  flock "$lock" magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" scripts/lef.tcl "$@" \
    </dev/null >"$log" 2>&1
}
status=0
for attempt in 1 2 3 4 5; do
  run "$@" && exit 0
  status=$?
  [[ $status -ge 128 ]] || break
  echo "lef.sh: Magic stopped with signal $((status - 128)) on $2 (attempt $attempt of 5)" >&2
done
echo "lef.sh: no LEF for $2 (exit $status, see $log)" >&2
exit "$status"
