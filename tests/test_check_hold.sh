#!/usr/bin/env bash
# Flip-flop hold check script test

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/tests/check_hold.sh
lib=$root/lib/fast_1p32V_m40C/livote.lib
netlist=$root/build/extracted/livote_dfr_x1.spice
PYTHON_EXE=${PYTHON_EXE:-python3}
passed=0
failed=0

fail() {
  echo "test_check_hold: FAIL: $*"
  exit 1
}

# Read the options
while [ $# -gt 0 ]; do
  case $1 in
    --lib) [ $# -ge 2 ] || fail "--lib needs a path"; lib=$2; shift 2 ;;
    --netlist) [ $# -ge 2 ] || fail "--netlist needs a path"; netlist=$2; shift 2 ;;
    *) fail "unknown option $1 (use --lib PATH and --netlist PATH)" ;;
  esac
done

[ -s "$lib" ] || fail "Liberty $lib is missing"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Run the bench once and keep its log for every case below
echo "one ngspice run of check_hold.sh against $lib"
bash "$script" --lib "$lib" --netlist "$netlist" --keep "$work/run" >"$work/run.out" 2>&1
verdict=$(tail -n 1 "$work/run.out")
case $verdict in
  "check_hold: PASS"* | "check_hold: FAIL: out of tolerance"*) echo "  $verdict" ;;
  *) sed 's/^/    /' "$work/run.out"; fail "check_hold.sh gave no verdict on the Liberty" ;;
esac
saved=$work/run/check_hold.log
[ -s "$saved" ] || fail "check_hold.sh kept no log"
cpu=$(grep -o '[0-9.]* s ngspice CPU' "$work/run.out" | tail -n 1)
[ -n "$cpu" ] || fail "check_hold.sh printed no ngspice CPU"

# Find the boundary in the log apart from the script, and the tolerance round it
read -r working tolerance <<<"$("$PYTHON_EXE" - "$saved" <<'PY'
import sys

vdd, copies = None, []
for line in open(sys.argv[1]):
    fields = line.split()
    if fields[:1] == ["HOLD"]:
        vdd = float(fields[5])
    elif fields[:1] == ["COPY"]:
        copies.append((float(fields[2]), float(fields[6]) < 0.1 * vdd))
last = max(k for k, (_, works) in enumerate(copies) if not works)
working = copies[last + 1][0]
print(working, max(0.05 * abs(working), 2.0))
PY
)"
[ -n "${tolerance:-}" ] || fail "cannot read the boundary from $saved"
echo "  least working offset $working ps, tolerance $tolerance ps"

# Write a copy of the Liberty with the checked hold value of livote_dfr_x1 set in ps, or garbled
mutate() {
  "$PYTHON_EXE" - "$lib" "$work/$1.lib" "$2" <<'PY' || fail "cannot write $1"
import re
import sys

source, target, change = sys.argv[1:]
text = open(source).read()
cell = text.index("cell (livote_dfr_x1)")
pin = text.index("pin (D)", cell)
arc = text.index("timing_type : hold_rising;", pin)
if "pin (" in text[pin + 1:arc]:
    raise SystemExit("pin D of livote_dfr_x1 has no hold_rising arc")
table = re.compile(r"rise_constraint \(.*?\n\s*\);", re.S).search(text, arc)
body = table.group(0)
axis = lambda name: [float(v) for v in re.search(name + r' \("([^"]*)"\)', body).group(1).split(",")]
row = [k for k, v in enumerate(axis("index_1")) if abs(v - 0.3294) < 1e-6]
column = [k for k, v in enumerate(axis("index_2")) if abs(v - 0.3294) < 1e-6]
head, values = body.split("values", 1)
rows = list(re.finditer(r'"([^"]*)"', values))
if len(row) != 1 or len(column) != 1 or len(rows) <= row[0]:
    raise SystemExit("no value at D 0.3294 ns, CLK 0.3294 ns")
numbers = rows[row[0]].group(1).split(",")
digits = numbers[column[0]].strip()
new = digits[:3] + "x" + digits[3:] if change == "garbled" else f"{float(change) * 1e-3:.8f}"
numbers[column[0]] = numbers[column[0]].replace(digits, new)
match = rows[row[0]]
values = values[:match.start(1)] + ",".join(numbers) + values[match.end(1):]
result = text[:table.start()] + head + "values" + values + text[table.end():]
if result == text:
    raise SystemExit(f"{change}: the Liberty did not change")
open(target, "w").write(result)
print(f"  hold {digits} ns became {new}")
PY
}

# Write a copy of the saved log with the Q readings of some copies changed
edit_log() {
  "$PYTHON_EXE" - "$saved" "$work/$1.log" "$1" <<'PY' || fail "cannot write $1"
import sys

source, target, change = sys.argv[1:]
lines = open(source).read().splitlines(keepends=True)
vdd = float(next(line.split()[5] for line in lines if line.startswith("HOLD ")))
copies = [k for k, line in enumerate(lines) if line.startswith("COPY ")]
works = [float(lines[k].split()[6]) < 0.1 * vdd for k in copies]
last_working = max(k for k, w in zip(copies, works) if w)
first_working = copies[works.index(True)]

def set_q(k, level):
    fields = lines[k].split()
    fields[6] = fields[7] = f"{level:g}"
    lines[k] = " ".join(fields) + "\n"

if change == "every_copy_works":
    for k in copies:
        set_q(k, 0.0)
elif change == "two_switches":
    set_q(last_working, vdd)
elif change == "q_between_rails":
    set_q(first_working, vdd / 2)
elif change == "copy_missing":
    del lines[last_working]
elif change == "no_result":
    fields = lines[first_working].split()
    fields[5] = "-1e+30"
    lines[first_working] = " ".join(fields) + "\n"
open(target, "w").writelines(lines)
PY
}

# Judge the saved log against a Liberty and expect a status and a line
expect() {
  local name=$1 want=$2 pattern=$3 status=0
  shift 3
  bash "$script" "$@" >"$work/$name.out" 2>&1 || status=$?
  if { [ "$want" = pass ] && [ "$status" -ne 0 ]; } || { [ "$want" = fail ] && [ "$status" -eq 0 ]; }; then
    sed 's/^/    /' "$work/$name.out"
    echo "  $name: unexpected, check_hold.sh exited with $status, expected to $want"
    failed=$((failed + 1))
    return
  fi
  if ! grep -E -q "$pattern" "$work/$name.out"; then
    sed 's/^/    /' "$work/$name.out"
    echo "  $name: unexpected, no line matches '$pattern'"
    failed=$((failed + 1))
    return
  fi
  grep -E "$pattern" "$work/$name.out" | head -n 1 | sed 's/^/  /'
  grep -E -q "$pattern" <(tail -n 1 "$work/$name.out") || tail -n 1 "$work/$name.out" | sed 's/^/  /'
  echo "  $name: as expected ($want)"
  passed=$((passed + 1))
}

echo "hold set to the least working offset: check_hold.sh passes"
mutate at_working "$working"
expect at_working pass 'within the tolerance: pass' --lib "$work/at_working.lib" --log "$saved"

echo "hold 0.1 ps inside the tolerance below the least working offset: check_hold.sh passes"
mutate inside_below "$(awk -v w="$working" -v t="$tolerance" 'BEGIN { print w - t + 0.1 }')"
expect inside_below pass 'within the tolerance: pass' --lib "$work/inside_below.lib" --log "$saved"

echo "hold 0.1 ps inside the tolerance above the least working offset: check_hold.sh passes"
mutate inside_above "$(awk -v w="$working" -v t="$tolerance" 'BEGIN { print w + t - 0.1 }')"
expect inside_above pass 'within the tolerance: pass' --lib "$work/inside_above.lib" --log "$saved"

echo "hold 0.1 ps past the tolerance below the least working offset: check_hold.sh fails"
mutate past_below "$(awk -v w="$working" -v t="$tolerance" 'BEGIN { print w - t - 0.1 }')"
expect past_below fail 'the cell fails at its published hold' --lib "$work/past_below.lib" --log "$saved"

echo "hold 0.1 ps past the tolerance above the least working offset: check_hold.sh fails"
mutate past_above "$(awk -v w="$working" -v t="$tolerance" 'BEGIN { print w + t + 0.1 }')"
expect past_above fail 'too pessimistic' --lib "$work/past_above.lib" --log "$saved"

echo "missing Liberty: check_hold.sh fails"
expect missing fail 'is missing' --lib "$work/absent.lib" --log "$saved"

echo "garbled number at the checked point: check_hold.sh fails"
mutate garbled garbled
expect garbled fail 'unreadable' --lib "$work/garbled.lib" --log "$saved"

echo "every copy works, so the window holds no boundary: check_hold.sh fails as undecided"
edit_log every_copy_works
expect every_copy_works fail 'undecided: every copy works' --lib "$work/at_working.lib" --log "$work/every_copy_works.log"

echo "the last copy fails again: check_hold.sh fails as undecided"
edit_log two_switches
expect two_switches fail 'undecided: the copies switch .* 2 times' --lib "$work/at_working.lib" --log "$work/two_switches.log"

echo "the least working copy ends with Q at half VDD: check_hold.sh fails as undecided"
edit_log q_between_rails
expect q_between_rails fail 'undecided: copy [0-9]+ ends with Q between' --lib "$work/at_working.lib" --log "$work/q_between_rails.log"

echo "a copy's line is missing from the log: check_hold.sh fails"
edit_log copy_missing
expect copy_missing fail 'unreadable: .*COPY lines' --lib "$work/at_working.lib" --log "$work/copy_missing.log"

echo "a measurement of the least working copy has no result: check_hold.sh fails"
edit_log no_result
expect no_result fail 'unreadable: .*no result' --lib "$work/at_working.lib" --log "$work/no_result.log"

[ "$failed" -eq 0 ] || fail "$failed of $((passed + failed)) cases unexpected, 1 ngspice run, $cpu"
echo "test_check_hold: PASS, $passed cases, 1 ngspice run, $cpu"
