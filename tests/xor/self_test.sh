#!/usr/bin/env bash
set -u

here="$(cd "$(dirname "$0")" && pwd)"
check="$here/xor_check.sh"
source_mag="$here/../cases/xor/xorcell.mag"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
failures=0

# expect pass|fail NAME PATTERN DIR CELL...
# The check must end as wanted and print a line matching PATTERN.
expect() {
  local want="$1" name="$2" pattern="$3"
  shift 3
  local output status
  output="$("$check" "$@" 2>&1)"
  status=$?
  local ended=pass
  [ $status -ne 0 ] && ended=fail
  if [ "$ended" = "$want" ] && printf '%s\n' "$output" | grep -q -E "$pattern"; then
    echo "ok   $name"
  else
    echo "FAIL $name: wanted $want with /$pattern/, got $ended"
    failures=$((failures + 1))
  fi
  printf '%s\n' "$output" | sed 's/^/     /'
}

# REFERENCE
# Magic's own stream of the case is the GDS that every variant is held against.
mkdir -p "$work/good"
cp "$source_mag" "$work/good/xorcell.mag"
( cd "$work" && XOR_DIRECTORY="$work/good" XOR_CELL=xorcell XOR_OUTPUT="$work/good/xorcell.gds" \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/magic_gds.tcl" ) \
    < /dev/null > "$work/reference.log" 2>&1
if [ ! -s "$work/good/xorcell.gds" ]; then
  echo "FAIL reference: Magic wrote no GDS"
  cat "$work/reference.log"
  exit 1
fi

variant() {
  mkdir -p "$work/$1"
  cp "$work/good/xorcell.mag" "$work/good/xorcell.gds" "$work/$1/"
}

# CASES
expect pass "identical geometry" "^1 passed, 0 failed$" "$work/good" xorcell

# first li1 rectangle moved right by one 5 nm step
variant moved
awk '/^<< /{section=$2} section=="locali" && /^rect / && !done {$2+=1; $4+=1; done=1} {print}' \
  "$work/good/xorcell.mag" > "$work/moved/xorcell.mag"
expect fail "li1 rectangle moved by 5 nm" "FAIL xorcell: layer 67/20 \(li1\)" "$work/moved" xorcell

variant renamed
sed 's/ 0 0 0 A$/ 0 0 0 B/' "$work/good/xorcell.mag" > "$work/renamed/xorcell.mag"
expect fail "port label renamed" "text 'A' on 67/5" "$work/renamed" xorcell

variant nomag
rm "$work/nomag/xorcell.mag"
expect fail "missing .mag" "missing or unreadable .*xorcell.mag" "$work/nomag" xorcell

variant nogds
rm "$work/nogds/xorcell.gds"
expect fail "missing GDS" "missing or unreadable .*xorcell.gds" "$work/nogds" xorcell

expect fail "unknown cell" "FAIL nosuch: missing" "$work/good" nosuch

variant garbledmag
head -c 600 /dev/urandom | base64 > "$work/garbledmag/xorcell.mag"
expect fail "garbled .mag" "FAIL xorcell: Magic could not read" "$work/garbledmag" xorcell

variant badtype
sed 's/^<< metal1 >>$/<< metal9 >>/' "$work/good/xorcell.mag" > "$work/badtype/xorcell.mag"
expect fail ".mag with an unknown type" "FAIL xorcell: Magic could not read" "$work/badtype" xorcell

variant emptymag
printf 'magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n' > "$work/emptymag/xorcell.mag"
expect fail ".mag without shapes" "has no shapes" "$work/emptymag" xorcell

variant garbledgds
head -c 600 /dev/urandom > "$work/garbledgds/xorcell.gds"
expect fail "garbled GDS" "cannot read" "$work/garbledgds" xorcell

expect fail "one good cell and one missing" "^1 passed, 1 failed$" "$work/good" xorcell nosuch

echo "$failures self-test failure(s)"
[ $failures -eq 0 ]
