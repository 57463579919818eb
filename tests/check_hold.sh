#!/usr/bin/env bash
# Flip-flop hold on a fine grid of copies

set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
lib=$root/lib/fast_1p32V_m40C/livote.lib
netlist=$root/build/extracted/livote_dfr_x1.spice
PYTHON_EXE=${PYTHON_EXE:-python3}
saved=""
keep=""
step=5
start=$(date +%s)

runs="no ngspice run"
cpu="no ngspice CPU"

fail() {
  echo "check_hold: FAIL: $*, $runs, $cpu, $(($(date +%s) - start)) s"
  exit 1
}

# Read the options
while [ $# -gt 0 ]; do
  case $1 in
    --lib) [ $# -ge 2 ] || fail "--lib needs a path"; lib=$2; shift 2 ;;
    --netlist) [ $# -ge 2 ] || fail "--netlist needs a path"; netlist=$2; shift 2 ;;
    --log) [ $# -ge 2 ] || fail "--log needs a path"; saved=$2; shift 2 ;;
    --keep) [ $# -ge 2 ] || fail "--keep needs a folder"; keep=$2; shift 2 ;;
    --step) [ $# -ge 2 ] || fail "--step needs a number of ps"; step=$2; shift 2 ;;
    *) fail "unknown option $1 (use --lib PATH, --netlist PATH, --log PATH, --keep FOLDER and --step PS)" ;;
  esac
done

# Check the inputs and the tools
echo "check_hold: livote_dfr_x1 hold_rising rise_constraint of D, D 0.3294 ns, CLK 0.3294 ns, fast_1p32V_m40C"
echo "check_hold: Liberty $lib"
[ -s "$lib" ] || fail "Liberty $lib is missing or empty"
command -v "$PYTHON_EXE" >/dev/null || fail "$PYTHON_EXE is missing"
[ -s "$root/tests/liberty_tree.py" ] || fail "Liberty reader tests/liberty_tree.py is missing"
if [ -n "$saved" ]; then
  echo "check_hold: judging the saved ngspice log $saved, no ngspice run"
  [ -s "$saved" ] || fail "saved log $saved is missing or empty"
else
  echo "check_hold: netlist $netlist"
  [ -s "$netlist" ] || fail "netlist $netlist is missing or empty"
  [ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
  [ -s "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || fail "the kit's .spiceinit is missing under $PDK_ROOT"
  ports=$(awk 'tolower($1) == ".subckt" && $2 == "livote_dfr_x1" { $1 = $2 = ""; print }' "$netlist" | xargs)
  [ "$ports" = "Q CLK D RESET_B VDD VSS" ] || fail "netlist ports are '$ports', the deck needs Q CLK D RESET_B VDD VSS"
  command -v ngspice >/dev/null || fail "ngspice is not on PATH"
  [[ $step =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v s="$step" 'BEGIN { exit !(s > 0 && s <= 5) }' || fail "--step $step is not a number of ps above 0 and at most 5"
fi

# Set up a run folder
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
cp "$root/tests/liberty_tree.py" "$run/"

# Read the published value and which index is which pin
value=$(PYTHONPATH=$run "$PYTHON_EXE" - "$lib" <<'PY'
import sys

from liberty_tree import Unreadable, number, read_library

SLEW = {"constrained_pin_transition": ("D", 0.3294), "related_pin_transition": ("CLK", 0.3294)}

try:
    library = read_library(sys.argv[1])
    arc = library.find("cell", "livote_dfr_x1").find("pin", "D").find("timing", related_pin="CLK", timing_type="hold_rising")
    table = arc.find("rise_constraint")
    what = "hold_rising rise_constraint of D"
    if len(table.args) != 1:
        raise Unreadable(f"{what}: no template named")
    template = library.find("lu_table_template", table.args[0])
    variables = [template.attr("variable_1"), template.attr("variable_2")]
    if sorted(variables) != sorted(SLEW):
        raise Unreadable(f"{what}: template {table.args[0]} has variables {variables}, not the constrained and related pin transitions")
    axes = [[number(v, f"{what} index_{k}") for v in table.attr(f"index_{k}")[0].split(",")] for k in (1, 2)]
    rows = [[number(v, f"{what} values") for v in row.split(",")] for row in table.attr("values")]
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise Unreadable(f"{what}: the values do not fill {len(axes[0])} x {len(axes[1])}")
    point = []
    for variable, axis in zip(variables, axes):
        pin, slew = SLEW[variable]
        near = [k for k, v in enumerate(axis) if abs(v - slew) <= 1e-3 * slew]
        if len(near) != 1:
            raise Unreadable(f"{what}: no {variable} index point at {pin} {slew} ns")
        point.append(near[0])
except (Unreadable, OSError) as error:
    print(f"unreadable: {error}")
    sys.exit(2)
print(f"{rows[point[0]][point[1]]!r} {variables[0]} {variables[1]}")
PY
) || fail "$value"
read -r value variable_1 variable_2 <<<"$value"
echo "check_hold: template index_1 is $variable_1 (D), index_2 is $variable_2 (CLK)"
echo "check_hold: Liberty hold_rising rise_constraint at D 0.3294 ns, CLK 0.3294 ns: $value ns"

# Write the deck, run it, and keep the log where asked
if [ -z "$saved" ]; then
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/" || fail "cannot copy the kit's .spiceinit"
  cp "$netlist" "$run/livote_dfr_x1.spice"
  PYTHONPATH=$run "$PYTHON_EXE" - "$value" "$step" >"$run/check_hold.sp" <<'PY' || fail "cannot write the deck"
import sys

# Corner, load and grid
VDD, PROCESS, TEMP = 1.32, "ff", -40
LOAD = 23.4e-15
SLEW = 0.3294e-9
BELOW, ABOVE, PITCH = 10, 25, 1

# Timing of the characteriser's hold trial
QUIET = 50e-12
SETTLE = 1e-9
RAMP = SLEW / 0.6

value, step = float(sys.argv[1]) * 1e3, float(sys.argv[2])


class Wave:
    def __init__(self):
        self.points = [(0.0, 0.0)]

    def ramp(self, start, length, to):
        # Snap corners to 10 fs as the characteriser does
        snap = lambda t: round(t * 1e14) / 1e14
        last, level = self.points[-1]
        start, end = snap(start), snap(start + length)
        assert start >= last, "edges out of order"
        if start > last:
            self.points.append((start, level))
        self.points.append((end, to))

    def pwl(self):
        return "PWL(" + " ".join(f"{t * 1e12:.2f}p {v:g}" for t, v in self.points) + ")"


# Rise is the characteriser's data_rising hold trial, one copy for each: D rises back to 1 the offset
# after CLK's 50% point, and the copy works when Q ends at 0, the value D held at the edge.
offsets = [round(value + k * PITCH, 2) for k in range(-BELOW, ABOVE + 1)]
copies = []
for offset in offsets:
    o = offset * 1e-12
    data, clock = Wave(), Wave()

    # Clock the new value 1 in with fast edges, then move D to the old value 0
    data.ramp(1.5e-9, QUIET, VDD)
    t = 1.5e-9 + QUIET + 0.3e-9
    clock.ramp(t, QUIET, VDD)
    clock.ramp(t + QUIET + SETTLE, QUIET, 0.0)
    t += 2 * QUIET + SETTLE + 0.3e-9
    data.ramp(t, QUIET, 0.0)
    t += QUIET + 0.3e-9

    # Raise D again offset after the test edge's 50% point
    edge = t + abs(o) + RAMP + 0.3e-9
    data_mid = edge + RAMP / 2 + o
    data.ramp(data_mid - RAMP / 2, RAMP, VDD)
    clock.ramp(edge, RAMP, VDD)
    end = max(edge, data_mid + RAMP / 2) + RAMP + SETTLE
    clock.ramp(end + 0.05e-9, QUIET, 0.0)
    copies.append((offset, data, clock, edge, end))
stop = max(end for *_, end in copies) + QUIET + 0.3e-9 + 0.5e-9

print(f"* livote_dfr_x1 hold_rising of D on {len(offsets)} copies, 1 ps apart, round the Liberty value {value:.2f} ps")
print(f".lib cornerMOSlv.lib mos_{PROCESS}")
print(".include livote_dfr_x1.spice")
print(f".temp {TEMP}")
print(f"Vvdd vdd 0 {VDD}")
print("Vvss vss 0 0")
print(f"Vreset_b reset_b 0 PWL(0 0 0.5n 0 0.55n {VDD})")
for k, (offset, data, clock, *_) in enumerate(copies):
    print(f"Vd{k:02d} d{k:02d} 0 {data.pwl()}")
    print(f"Vclk{k:02d} clk{k:02d} 0 {clock.pwl()}")
    print(f"X{k:02d} q{k:02d} clk{k:02d} d{k:02d} reset_b vdd vss livote_dfr_x1")
    print(f"Cload{k:02d} q{k:02d} 0 {LOAD:g}")

# Read each copy's crossings, Q before the test edge, Q at the characteriser's reading and Q at the end
print(".control")
print("set num_threads=1")
print(f"tran 1p {stop + 0.1e-9:e} 0 {step:g}p")
print(f'echo "HOLD {len(copies)} {value:.4f} {step:g} {LOAD * 1e15:g} {VDD:g}"')
for k, (offset, _, _, edge, end) in enumerate(copies):
    names = [f"{kind}{k:02d}" for kind in ("dx", "cx", "qb", "qr", "qe")]
    for name in names:
        print(f"let {name} = -1e30")
    print(f"meas tran dx{k:02d} WHEN v(d{k:02d})={VDD / 2:g} RISE=2")
    print(f"meas tran cx{k:02d} WHEN v(clk{k:02d})={VDD / 2:g} RISE=2")
    print(f"meas tran qb{k:02d} FIND v(q{k:02d}) AT={edge:e}")
    print(f"meas tran qr{k:02d} FIND v(q{k:02d}) AT={end:e}")
    print(f"meas tran qe{k:02d} FIND v(q{k:02d}) AT={stop:e}")
    print(f'echo "COPY {k} {offset:.2f}' + "".join(f" $&{name}" for name in names) + '"')
print(".endc")
print(".end")
PY
  copies=$(grep -c '^X' "$run/check_hold.sp")
  echo "check_hold: $copies copies, one per offset on a 1 ps grid from the Liberty value less 10 ps to it plus 25 ps"
  echo "check_hold: $step ps maximum step, 23.4 fF on Q (the characteriser loads 1 fF)"
  echo "check_hold: running ngspice"
  export PDK=ihp-sg13g2 PDK_ROOT OMP_NUM_THREADS=1
  status=0
  runs="1 ngspice run of 1 transient on $copies copies"
  TIMEFORMAT='%3U %3S'
  { time (cd "$run" && ngspice -b check_hold.sp >check_hold.log 2>&1); } 2>"$run/check_hold.cpu" || status=$?
  seconds=$(awk 'NF == 2 { print $1 + $2 }' "$run/check_hold.cpu")
  cpu="${seconds:-unknown} s ngspice CPU"
  if [ -n "$keep" ]; then
    mkdir -p "$keep" && cp "$run/check_hold.sp" "$run/check_hold.log" "$keep/" || fail "cannot keep the run in $keep"
    echo "check_hold: deck and log kept in $keep"
  fi
  [ -n "$seconds" ] || fail "no CPU time for ngspice"
  grep -i -m 3 -E '^\s*error|fatal|too small|abort' "$run/check_hold.log" && fail "ngspice reported an error (exit status $status)"
  [ "$status" -eq 0 ] || { tail -n 5 "$run/check_hold.log"; fail "ngspice failed (exit status $status)"; }
  echo "check_hold: ngspice finished, $cpu"
  log=$run/check_hold.log
else
  grep -i -m 3 -E '^\s*error|fatal|too small|abort' "$saved" && fail "the saved log holds an ngspice error"
  log=$saved
fi

# Judge every copy, find the boundary and compare the Liberty value with it
PYTHONPATH=$run "$PYTHON_EXE" - "$value" "$log" <<'PY'
import re
import sys

from liberty_tree import Unreadable, number

PITCH = 1.0
SHARE, FLOOR = 0.05, 2.0

value, log = float(sys.argv[1]) * 1e3, sys.argv[2]
try:
    heads, rows = [], []
    for line in open(log, errors="replace"):
        fields = line.split()
        if fields[:1] == ["HOLD"]:
            heads.append(fields)
        elif fields[:1] == ["COPY"]:
            rows.append(fields)
    if len(heads) != 1 or len(heads[0]) != 6:
        raise Unreadable(f"{log}: {len(heads)} HOLD lines, not one of 5 fields")
    count = int(number(heads[0][1], f"{log}: copy count"))
    window, step, load, vdd = (number(v, f"{log}: HOLD line") for v in heads[0][2:])
    if count < 2 or len(rows) != count:
        raise Unreadable(f"{log}: {len(rows)} COPY lines for {count} copies")
    copies = []
    for k, fields in enumerate(rows):
        if len(fields) != 8 or fields[1] != str(k):
            raise Unreadable(f"{log}: COPY line {k} reads '{' '.join(fields)}'")
        numbers = [number(v, f"{log}: copy {k}") for v in fields[2:]]
        if any(v <= -1e29 for v in numbers[1:]):
            raise Unreadable(f"{log}: copy {k} has no result for a measurement")
        copies.append(numbers)
except (Unreadable, OSError) as error:
    print(f"check_hold: unreadable: {error}")
    sys.exit(2)
print(f"check_hold: {count} copies round {window:.2f} ps at a {step:g} ps maximum step, {load:g} fF on Q, VDD {vdd:g} V")

# Check that each copy did what it meant: its offset, and the new value 1 in Q before the test edge
for k, (offset, data, clock, before, reading, end) in enumerate(copies):
    measured = (data - clock) * 1e12
    if abs(offset - (copies[0][0] + k * PITCH)) > 0.011:
        print(f"check_hold: unreadable: copy {k} sits at {offset:.2f} ps, off the {PITCH:g} ps grid")
        sys.exit(2)
    if abs(measured - offset) > 0.05:
        print(f"check_hold: unreadable: copy {k} has D {measured:.3f} ps after CLK at 50%, not {offset:.2f} ps")
        sys.exit(2)
    if before < 0.9 * vdd:
        print(f"check_hold: unreadable: copy {k} held Q at {before:.3f} V before the test edge, so the new value was not clocked in")
        sys.exit(2)

# Read each copy's Q: low works, high fails, anything else leaves the run undecided
verdicts = []
for k, (offset, _, _, _, reading, end) in enumerate(copies):
    rails = []
    for level in (reading, end):
        rails.append("low" if abs(level) < 0.1 * vdd else "high" if abs(level - vdd) < 0.1 * vdd else "between")
    works = rails == ["low", "low"]
    print(f"check_hold: copy {k:2d} D {offset:7.2f} ps after CLK: Q {reading:.3f} V at the reading, {end:.3f} V at the end: {'works' if works else 'fails'}")
    if "between" in rails or rails[0] != rails[1]:
        print(f"check_hold: undecided: copy {k} ends with Q between the rails or on two rails")
        sys.exit(3)
    verdicts.append(works)
switches = sum(a != b for a, b in zip(verdicts, verdicts[1:]))
if all(verdicts) or not any(verdicts):
    side = "below" if all(verdicts) else "above"
    print(f"check_hold: undecided: every copy {'works' if all(verdicts) else 'fails'}, so the boundary lies {side} the window {copies[0][0]:.2f} to {copies[-1][0]:.2f} ps")
    sys.exit(3)
if switches != 1 or verdicts[0]:
    print(f"check_hold: undecided: the copies switch between failing and working {switches} times, not once from failing to working")
    sys.exit(3)

# Compare the Liberty value with the least working offset
first = verdicts.index(True)
failing, working = copies[first - 1][0], copies[first][0]
tolerance = max(SHARE * abs(working), FLOOR)
print(f"check_hold: fails up to {failing:.2f} ps, works from {working:.2f} ps; on a {PITCH:g} ps grid the least working offset lies up to {PITCH:g} ps above the true one")
print(f"check_hold: Liberty {value:.2f} ps, least working {working:.2f} ps, tolerance {tolerance:.2f} ps (5% of the least working offset or 2 ps, the greater)")
apart = value - working
if apart < -tolerance:
    print(f"check_hold: Liberty lies {-apart:.2f} ps below the least working offset: the cell fails at its published hold")
    sys.exit(1)
if apart > tolerance:
    print(f"check_hold: Liberty lies {apart:.2f} ps above the least working offset: the published hold is too pessimistic")
    sys.exit(1)
if value <= failing:
    print("check_hold: note: Liberty lies at or below the greatest failing offset, so the cell fails at it on this grid, though within the tolerance")
print(f"check_hold: Liberty lies {apart:+.2f} ps from the least working offset, within the tolerance: pass")
PY
result=$?
seconds=$(($(date +%s) - start))
case $result in
  0) echo "check_hold: PASS, $runs, $cpu, $seconds s" ;;
  1) echo "check_hold: FAIL: out of tolerance, $runs, $cpu, $seconds s"; exit 1 ;;
  3) fail "undecided, the window holds no single boundary" ;;
  *) fail "stopped on an unreadable input" ;;
esac
