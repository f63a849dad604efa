#!/usr/bin/env bash
# scripts/mutant_cases.sh must fail on a mutant whose exit differs from the stated one, pass when
# signoff/pending lists that miss, fail when a listed miss gives its stated exit, and fail on a
# missing tool, a missing or garbled list. A stub stands in for kinrow: it exits with the digit
# after "exit" in the source's name, so no layout is written and no Magic runs.
set -uo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

cat >"$work/stub" <<'STUB'
#!/usr/bin/env bash
[ "$1" = size ] && exit 0
for word in "$@"; do case "$word" in *exit[0-9]*) code=${word##*exit}; exit "${code%%.*}" ;; esac; done
exit 9
STUB
chmod +x "$work/stub"

scenario() {  # name, expected lines, pending lines
  mkdir -p "$work/$1"
  printf '%b' "$2" >"$work/$1/expected"
  printf '%b' "$3" >"$work/$1/pending"
  for name in $(grep -v '^#' "$work/$1/expected" | awk '{print $1}'); do
    touch "$work/$1/$name.mag" "$work/$1/$name.spice"
  done
}

expect() {  # name, wanted status (0 or 1), fragment, tool
  local output status
  output=$(scripts/mutant_cases.sh "${4:-$work/stub}" "$work/$1" "$work/$1/pending" "$work/$1/out" 2>&1)
  status=$?
  if [[ $status -ne $2 ]] || [[ $output != *"$3"* ]]; then
    echo "FAIL $1: exit $status, output: $output"
    failures=$((failures + 1))
  else
    echo "PASS $1"
  fi
}

scenario as_stated "kr272__exit1 1\nkr272__exit2 2\n" ""
expect as_stated 0 "2 case(s), 0 not as stated"
scenario one_off "kr272__exit1 1\nkr272__exit2 1\n" ""
expect one_off 1 "kr272__exit2 exits 2, not 1"
scenario listed_miss "kr272__exit2 1\n" "kinrow:mutant:kr272__exit2   stops after the y pass\n"
expect listed_miss 0 "(a listed miss)"
scenario listed_but_met "kr272__exit1 1\n" "kinrow:mutant:kr272__exit1   was a miss\n"
expect listed_but_met 1 "remove kinrow:mutant:kr272__exit1"
scenario garbled "kr272__exit1 one\n" ""
expect garbled 1 "cannot read the line"
scenario empty "# nothing\n" ""
expect empty 1 "lists no case"
scenario no_tool "kr272__exit1 1\n" ""
expect no_tool 1 "no kinrow" "$work/absent"
exit $((failures > 0))
