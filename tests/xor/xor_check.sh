#!/usr/bin/env bash
set -u

here="$(cd "$(dirname "$0")" && pwd)"
if [ $# -lt 2 ]; then
  echo "usage: $0 DIR CELL..." >&2
  exit 2
fi
if [ -z "${PDK_ROOT:-}" ]; then
  echo "xor_check: PDK_ROOT is not set" >&2
  exit 2
fi
directory="$(cd "$1" 2>/dev/null && pwd)" || { echo "xor_check: no directory $1" >&2; exit 2; }
shift
python="${PYTHON_EXE:-python3}"
magicrc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# ONE CELL
# Prints the reason and returns 1 on a failure.
check_cell() {
  local cell="$1"
  local mag="$directory/$cell.mag" gds="$directory/$cell.gds"
  local streamed="$work/$cell.magic.gds" log="$work/$cell.log"

  for file in "$mag" "$gds"; do
    if [ ! -f "$file" ] || [ ! -r "$file" ]; then
      echo "missing or unreadable $file"
      return 1
    fi
  done

  # stream the .mag through Magic
  # Magic reads commands from its input once the script ends, so an empty input stops a script that never quits.
  ( cd "$work" && XOR_DIRECTORY="$directory" XOR_CELL="$cell" XOR_OUTPUT="$streamed" \
      magic -dnull -noconsole -rcfile "$magicrc" "$here/magic_gds.tcl" ) < /dev/null > "$log" 2>&1
  local status=$?
  if [ $status -ne 0 ]; then
    echo "Magic exited with status $status: $(tail -n 1 "$log")"
    return 1
  fi
  if grep -q "XOR-ERROR" "$log"; then
    grep "XOR-ERROR" "$log" | head -n 1 | sed 's/^XOR-ERROR: //'
    return 1
  fi
  # Magic reports a bad .mag and carries on with an empty or partial cell, so its load messages are checked.
  local complaint
  complaint="$(sed -n '/^XOR-LOAD-BEGIN$/,/^XOR-LOAD-END$/p' "$log" |
    grep -i -E "error|unrecognized|creating new cell|not found|cannot|couldn't|can't|failed|must be" | head -n 1)"
  if [ -n "$complaint" ]; then
    echo "Magic could not read $mag: $complaint"
    return 1
  fi
  if ! grep -q "^XOR-LOAD-END$" "$log"; then
    echo "Magic stopped while loading $mag: $(tail -n 1 "$log")"
    return 1
  fi
  if [ ! -s "$streamed" ]; then
    echo "Magic wrote no GDS for $cell"
    return 1
  fi

  # compare with KLayout
  local result
  if ! result="$("$python" "$here/xor_compare.py" "$gds" "$streamed" "$cell" 2>&1)"; then
    echo "$result" | tail -n 1
    return 1
  fi
  return 0
}

# ALL CELLS
passed=0
failed=0
for cell in "$@"; do
  if reason="$(check_cell "$cell")"; then
    echo "PASS $cell"
    passed=$((passed + 1))
  else
    echo "FAIL $cell: $reason"
    failed=$((failed + 1))
  fi
done
echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
