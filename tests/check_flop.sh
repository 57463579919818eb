#!/usr/bin/env bash
# Flip-flop CLK to Q against a deck of its own

set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
lib=$root/build/lib/typ_1p20V_25C/livote.lib
netlist=$root/build/extracted/livote_dfr_x1.spice
PYTHON_EXE=${PYTHON_EXE:-python3}
start=$(date +%s)

fail() {
  echo "check_flop: FAIL: $*"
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

# Check the inputs and the tools
echo "check_flop: livote_dfr_x1 CLK to Q, typ_1p20V_25C, tests/cases/check_clk_q.sp at a 1 ps step"
[ -s "$lib" ] || fail "Liberty $lib is missing or empty"
[ -s "$netlist" ] || fail "netlist $netlist is missing or empty"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
ports=$(awk 'tolower($1) == ".subckt" && $2 == "livote_dfr_x1" { $1 = $2 = ""; print }' "$netlist" | xargs)
[ "$ports" = "Q CLK D RESET_B VDD VSS" ] || fail "netlist ports are '$ports', the deck needs Q CLK D RESET_B VDD VSS"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

# Run the deck in a folder of its own
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
export PDK=ihp-sg13g2 PDK_ROOT OMP_NUM_THREADS=1
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/" || fail "cannot copy the kit's .spiceinit"
cp "$netlist" "$run/livote_dfr_x1.spice"
cp "$root/tests/cases/check_clk_q.sp" "$root/tests/liberty_tree.py" "$run/" || fail "deck or Liberty reader missing under tests/"
status=0
(cd "$run" && ngspice -b check_clk_q.sp >check_clk_q.log 2>&1) || status=$?
grep -i -m 3 -E '^\s*error|fatal|too small' "$run/check_clk_q.log" && fail "ngspice reported an error (exit status $status)"
[ "$status" -eq 0 ] || { tail -n 5 "$run/check_clk_q.log"; fail "ngspice failed (exit status $status)"; }

# Compare both edges with the Liberty's middle point, and show that a swapped edge would fail
PYTHONPATH=$run "$PYTHON_EXE" - "$lib" "$run/check_clk_q.log" <<'PY'
import re
import sys

from liberty_tree import Unreadable, number, read_library, table_value

TOLERANCE = 0.01
SLEW, LOAD, VDD = 0.3294, 0.0648, 1.2

try:
    lib, log = sys.argv[1:]
    pin = read_library(lib).find("cell", "livote_dfr_x1").find("pin", "Q")
    arc = pin.find("timing", related_pin="CLK", timing_type="rising_edge")
    liberty = {edge: table_value(arc.find(f"cell_{edge}"), SLEW, LOAD, f"Liberty CLK->Q cell_{edge}") for edge in ("rise", "fall")}
    found = {}
    for line in open(log, errors="replace"):
        match = re.match(r"^\s*(clk_q_rise|clk_q_fall|q_low|q_high|q_end)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1)] = number(match.group(2), f"{log}: {match.group(1)}")
    missing = [name for name in ("clk_q_rise", "clk_q_fall", "q_low", "q_high", "q_end") if name not in found]
    if missing:
        raise Unreadable(f"{log}: no result {', '.join(missing)}")
except (Unreadable, OSError) as error:
    print(f"check_flop: unreadable: {error}")
    sys.exit(2)

# Check that the deck did what it meant: Q low, then high, then low
levels = (found["q_low"], found["q_high"], found["q_end"])
if not (levels[0] < 0.1 * VDD and levels[1] > 0.9 * VDD and levels[2] < 0.1 * VDD):
    print(f"check_flop: unreadable: Q stood at {levels[0]:.3f}, {levels[1]:.3f} and {levels[2]:.3f} V, not low, high and low")
    sys.exit(2)

passed = True
for edge in ("rise", "fall"):
    own = found[f"clk_q_{edge}"] * 1e9
    ratio = liberty[edge] / own
    verdict = "pass" if abs(ratio - 1.0) <= TOLERANCE else "FAIL"
    passed &= verdict == "pass"
    print(f"check_flop: cell_{edge} at {SLEW} ns, {LOAD} pF: Liberty {liberty[edge] * 1e3:.2f} ps, own deck {own * 1e3:.2f} ps, ratio {ratio:.4f}: {verdict}")
apart = abs(liberty["fall"] / liberty["rise"] - 1.0)
print(f"check_flop: cell_fall and cell_rise lie {apart * 100:.1f}% apart, so a swapped edge {'would fail' if apart > 2 * TOLERANCE else 'could pass'}")
if apart <= 2 * TOLERANCE:
    passed = False
sys.exit(0 if passed else 1)
PY
result=$?
seconds=$(($(date +%s) - start))
case $result in
  0) echo "check_flop: PASS, 1 transient, $seconds s" ;;
  1) echo "check_flop: FAIL: out of tolerance, $seconds s"; exit 1 ;;
  *) fail "stopped on an unreadable input" ;;
esac
