#!/usr/bin/env bash
# Flip-flop CLK to Q check script test

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/tests/check_flop.sh
lib=$root/build/lib/typ_1p20V_25C/livote.lib
PYTHON_EXE=${PYTHON_EXE:-python3}
passed=0

fail() {
  echo "test_check_flop: FAIL: $*"
  exit 1
}

[ -s "$lib" ] || fail "Liberty $lib is missing, build it with make build/lib/typ_1p20V_25C/livote.lib"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Write a copy of the Liberty with the CLK to Q tables of livote_dfr_x1 changed
mutate() {
  "$PYTHON_EXE" - "$lib" "$work/$1.lib" "$1" <<'PY' || fail "cannot write $1"
import re
import sys

source, target, change = sys.argv[1:]
text = open(source).read()
cell = text.index("cell (livote_dfr_x1)")
arc = text.index("timing_type : rising_edge;", cell)
rise = re.compile(r"cell_rise \(.*?\n\s*\);", re.S).search(text, arc)
fall = re.compile(r"cell_fall \(.*?\n\s*\);", re.S).search(text, arc)
scale = lambda factor: lambda block: re.sub(r"\b0\.[0-9]+\b", lambda m: f"{float(m.group(0)) * factor:.6g}", block)
if change == "rise_1p5_percent_slow":
    body = rise.group(0)
    head, values = body.split("values", 1)
    result = text[:rise.start()] + head + "values" + scale(1.015)(values) + text[rise.end():]
elif change == "rise_0p5_percent_slow":
    body = rise.group(0)
    head, values = body.split("values", 1)
    result = text[:rise.start()] + head + "values" + scale(1.005)(values) + text[rise.end():]
elif change == "edges_swapped":
    swap = lambda m, name: m.group(0).replace(m.group(0).split(" ", 1)[0], name, 1)
    result = text[:rise.start()] + swap(fall, "cell_rise") + text[rise.end():fall.start()] + swap(rise, "cell_fall") + text[fall.end():]
else:
    head, values = rise.group(0).split("values", 1)
    garbled = re.sub(r"\b0\.([0-9]+)", r"0.x\1", values, count=1)
    result = text[:rise.start()] + head + "values" + garbled + text[rise.end():]
if result == text:
    raise SystemExit(f"{change}: the Liberty did not change")
open(target, "w").write(result)
PY
}

# Run the check and expect its status and a line
expect() {
  local name=$1 want=$2 pattern=$3 status=0
  shift 3
  bash "$script" "$@" >"$work/$name.out" 2>&1 || status=$?
  if { [ "$want" = pass ] && [ "$status" -ne 0 ]; } || { [ "$want" = fail ] && [ "$status" -eq 0 ]; }; then
    cat "$work/$name.out"
    fail "$name: check_flop.sh exited with $status, expected to $want"
  fi
  grep -E -q "$pattern" "$work/$name.out" || { cat "$work/$name.out"; fail "$name: no line matches '$pattern'"; }
  echo "  $(grep -E "$pattern" "$work/$name.out" | head -n 1)"
  passed=$((passed + 1))
}

echo "unchanged Liberty: check_flop.sh passes"
cp "$lib" "$work/unchanged.lib"
expect unchanged pass 'PASS' --lib "$work/unchanged.lib"

echo "CLK->Q cell_rise 0.5% slow, just inside the 1% tolerance: check_flop.sh passes"
mutate rise_0p5_percent_slow
expect rise_0p5_percent_slow pass 'cell_rise .*: pass' --lib "$work/rise_0p5_percent_slow.lib"

echo "CLK->Q cell_rise 1.5% slow, just past the 1% tolerance: check_flop.sh fails"
mutate rise_1p5_percent_slow
expect rise_1p5_percent_slow fail 'cell_rise .*: FAIL' --lib "$work/rise_1p5_percent_slow.lib"

echo "CLK->Q cell_rise and cell_fall swapped: check_flop.sh fails"
mutate edges_swapped
expect edges_swapped fail 'cell_rise .*: FAIL' --lib "$work/edges_swapped.lib"

echo "garbled number in cell_rise: check_flop.sh fails"
mutate garbled
expect garbled fail 'unreadable' --lib "$work/garbled.lib"

echo "missing Liberty: check_flop.sh fails"
expect missing fail 'is missing' --lib "$work/absent.lib"

echo "test_check_flop: PASS, $passed cases"
