#!/usr/bin/env bash
# Model check script test

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/tests/check_models.sh
lib=$root/build/lib/typ_1p20V_25C/livote.lib
PYTHON_EXE=${PYTHON_EXE:-python3}
passed=0

fail() {
  echo "test_check_models: FAIL: $*"
  exit 1
}

[ -s "$lib" ] || fail "Liberty $lib is missing, build it with make build/lib/typ_1p20V_25C/livote.lib"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Write a copy of the Liberty with one change to livote_maj3_x1
mutate() {
  "$PYTHON_EXE" - "$lib" "$work/$1.lib" "$1" <<'EOF'
import re
import sys

source, target, change = sys.argv[1:]
text = open(source).read()


def block(start):
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return opening, index
    raise SystemExit(f"unbalanced braces after offset {start}")


def group(pattern, low, high, inside=None):
    for match in re.finditer(pattern, text[low:high]):
        span = block(low + match.start())
        if inside is None or inside in text[span[0]:span[1]]:
            return span
    raise SystemExit(f"no group {pattern} holding {inside}")


def values(span):
    match = re.search(r"values \((.*?)\);", text[span[0]:span[1]], flags=re.S)
    return span[0] + match.start(1), span[0] + match.end(1)


cell = group(r"cell \(livote_maj3_x1\)", 0, len(text))
if change == "pin_a_doubled":
    pin = group(r"pin \(A\)", *cell)
    inner = re.sub(r"(capacitance : )([0-9.eE+-]+)", lambda m: m.group(1) + f"{2 * float(m.group(2)):g}", text[pin[0]:pin[1]])
    result = text[:pin[0]] + inner + text[pin[1]:]
else:
    arc = group(r"timing \(\)", *group(r"pin \(Y\)", *cell), inside='related_pin : "A";')
    rise = values(group(r"cell_rise \(", *arc))
    fall = values(group(r"cell_fall \(", *arc))
    if fall[0] < rise[0]:
        raise SystemExit("cell_fall comes before cell_rise")
    if change == "rise_doubled":
        doubled = re.sub(r"[0-9.]+(?:e[-+]?[0-9]+)?", lambda m: f"{2 * float(m.group(0)):g}", text[rise[0]:rise[1]])
        result = text[:rise[0]] + doubled + text[rise[1]:]
    else:
        result = text[:rise[0]] + text[fall[0]:fall[1]] + text[rise[1]:fall[0]] + text[rise[0]:rise[1]] + text[fall[1]:]
if result == text:
    raise SystemExit(f"{change}: the Liberty did not change")
open(target, "w").write(result)
EOF
}

# Expect the check to fail and name the failing comparison
expect_failure() {
  local name=$1 pattern=$2
  shift 2
  if bash "$script" "$@" >"$work/$name.out" 2>&1; then
    cat "$work/$name.out"
    fail "$name: check_models.sh passed"
  fi
  grep -E -q "$pattern" "$work/$name.out" || { cat "$work/$name.out"; fail "$name: no line matches '$pattern'"; }
  echo "  $(grep -E "$pattern" "$work/$name.out" | head -n 1 | sed 's/^ *//')"
  passed=$((passed + 1))
}

# Pass on the unchanged Liberty
echo "unchanged Liberty: check_models.sh passes"
cp "$lib" "$work/unchanged.lib"
bash "$script" --lib "$work/unchanged.lib" >"$work/unchanged.out" 2>&1 || { cat "$work/unchanged.out"; fail "unchanged Liberty: check_models.sh failed"; }
echo "  $(tail -n 1 "$work/unchanged.out")"
passed=$((passed + 1))

# Fail on a doubled A to Y cell_rise table
echo "A->Y cell_rise doubled: check_models.sh fails"
mutate rise_doubled || fail "cannot write the doubled cell_rise"
expect_failure rise_doubled 'cell_rise at .*: FAIL' --lib "$work/rise_doubled.lib"

# Fail on swapped A to Y cell_rise and cell_fall tables
echo "A->Y cell_rise and cell_fall swapped: check_models.sh fails"
mutate edges_swapped || fail "cannot write the swapped tables"
expect_failure edges_swapped 'cell_rise at .*: FAIL' --lib "$work/edges_swapped.lib"

# Fail on a doubled pin capacitance of A
echo "pin A capacitance doubled: check_models.sh fails"
mutate pin_a_doubled || fail "cannot write the doubled capacitance"
expect_failure pin_a_doubled 'pin capacitance A: .*: FAIL' --lib "$work/pin_a_doubled.lib"

# Fail on a missing Liberty
echo "missing Liberty: check_models.sh fails"
expect_failure missing 'is missing' --lib "$work/absent.lib"

echo "test_check_models: PASS, $passed cases"
