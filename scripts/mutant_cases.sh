#!/usr/bin/env bash
# Runs each mutant of tests/cases/mutants/ through kinrow and compares its exit with the one that
# tests/cases/mutants/expected states. A repaired mutant (exit 0) is written with the style cases,
# so signoff's drc and lvs judge it in the same run. A mutant whose exit differs fails, unless
# signoff/pending lists it as kinrow:mutant:CASE; a listed case that now gives its exit fails too,
# so that its row is removed.
# Usage: scripts/mutant_cases.sh KINROW [CASES [PENDING [OUT]]]
set -uo pipefail
tool=$1
cases=${2:-tests/cases/mutants}
pending=${3:-signoff/pending}
out=${4:-build/styles}
mkdir -p "$out"/spice "$out"/gds "$out"/mag "$out"/lef "$out"/log

[ -x "$tool" ] || { echo "mutants: no kinrow at $tool"; exit 1; }
[ -f "$cases/expected" ] || { echo "mutants: $cases/expected is missing"; exit 1; }
[ -f "$pending" ] || { echo "mutants: $pending is missing"; exit 1; }

failed=0
checked=0
while read -r name want rest; do
  case "$name" in ''|'#'*) continue ;; esac
  if [[ ! "$want" =~ ^[0-2]$ || -n "$rest" || ! -f "$cases/$name.mag" || ! -f "$cases/$name.spice" ]]; then
    echo "mutants: cannot read the line for '$name' in $cases/expected, or its .mag or .spice is missing"
    exit 1
  fi
  checked=$((checked + 1))
  cell=kr408__${name#kr272__}
  log="$out/log/$cell.mutant.log"
  if "$tool" size --source "$cases/$name.spice" --cell "$cell" --from templates/kr272.toml --to templates/kr408.toml \
      -o "$out/spice/$cell.spice" >"$log" 2>&1; then
    "$tool" retarget --source "$cases/$name.mag" --cell "$cell" --from templates/kr272.toml --to templates/kr408.toml \
      --schematic "$out/spice/$cell.spice" -o "$out/run" >>"$log" 2>&1
    got=$?
  else
    got=size
  fi
  listed=$(grep -c "^kinrow:mutant:$name[[:space:]]" "$pending" || true)
  said=$(grep -h "kinrow" "$log" | tail -n 1)
  if [ "$got" = "$want" ]; then
    if [ "$listed" != 0 ]; then
      echo "mutants: $name now exits $got as stated; remove kinrow:mutant:$name from signoff/pending"
      failed=$((failed + 1))
    else
      echo "mutants: $name exits $got as stated: $said"
    fi
  elif [ "$listed" != 0 ]; then
    echo "mutants: $name exits $got, not $want (a listed miss): $said"
  else
    echo "mutants: $name exits $got, not $want: $said"
    failed=$((failed + 1))
  fi
  if [ "$got" = 0 ]; then
    cp "$out/run/$cell.gds" "$out/gds/" && cp "$out/run/$cell.mag" "$out/mag/"
    scripts/lef.sh "$out"/mag "$cell" "$out"/lef
  fi
done < "$cases/expected"

[ "$checked" -gt 0 ] || { echo "mutants: $cases/expected lists no case"; exit 1; }
echo "mutants: $checked case(s), $failed not as stated"
[ "$failed" -eq 0 ]
