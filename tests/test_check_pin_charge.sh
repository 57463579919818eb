#!/usr/bin/env bash
# Flip-flop D charge check script test

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/tests/check_pin_charge.sh
lib_dir=$root/build/lib
netlist_dir=$root/build/extracted
PYTHON_EXE=${PYTHON_EXE:-python3}
corners="typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C"
passed=0
failed=0

fail() {
  echo "test_check_pin_charge: FAIL: $*"
  exit 1
}

# Read the options
while [ $# -gt 0 ]; do
  case $1 in
    --lib-dir) [ $# -ge 2 ] || fail "--lib-dir needs a folder"; lib_dir=$2; shift 2 ;;
    --netlist-dir) [ $# -ge 2 ] || fail "--netlist-dir needs a folder"; netlist_dir=$2; shift 2 ;;
    *) fail "unknown option $1 (use --lib-dir DIR and --netlist-dir DIR)" ;;
  esac
done

for corner in $corners; do
  [ -s "$lib_dir/$corner/livote.lib" ] || fail "Liberty $lib_dir/$corner/livote.lib is missing, build it with make build/lib/$corner/livote.lib"
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Run the bench once; every case below judges its logs without ngspice
echo "built Liberty: check_pin_charge.sh runs ngspice once and keeps its logs for the cases below"
status=0
bash "$script" --lib-dir "$lib_dir" --netlist-dir "$netlist_dir" --keep "$work/runs" >"$work/bench.out" 2>&1 || status=$?
grep -E 'check_pin_charge: (livote_|cross-check|FAIL|PASS)' "$work/bench.out" | sed 's/^/  /'
if [ "$status" -gt 1 ] || [ ! -s "$work/runs/charges.txt" ]; then
  cat "$work/bench.out"
  fail "check_pin_charge.sh exited with $status and left no complete logs"
fi
bench=$(tail -n 1 "$work/bench.out" | grep -o '[0-9]* ngspice runs, [0-9.]* s CPU') || fail "the bench printed no run count and CPU"

# Write Liberty copies with D of each cell at its measured charges, then apply the edits
# An edit is CELL/CORNER/ATTRIBUTE*FACTOR, or =EDGE for a measured edge, =none to drop it or =garbled; * stands for every cell or corner
liberty() {
  local name=$1 charges=$2
  shift 2
  "$PYTHON_EXE" - "$lib_dir" "$work/$name" "$charges" "$corners" "$@" <<'PY' || fail "cannot write Liberty copies $name"
import os
import re
import sys

EDGES = ("low_rise", "low_fall", "high_rise", "high_fall")
source, target, charges, corners, *edits = sys.argv[1:]
measured = {}
for line in open(charges):
    cell, corner, *values = line.split()
    measured[cell, corner] = dict(zip(EDGES, map(float, values)))
values = {}
for key, charge in measured.items():
    values[key] = {
        "capacitance": f"{max(charge.values()) / 1e3:.6g}",
        "rise_capacitance": f"{max(charge['low_rise'], charge['high_rise']) / 1e3:.6g}",
        "fall_capacitance": f"{max(charge['low_fall'], charge['high_fall']) / 1e3:.6g}",
    }

# Apply the edits to the exact values
for edit in edits:
    match = re.fullmatch(r"([\w*]+)/([\w*]+)/(\w+)([*=])(.+)", edit)
    if not match:
        raise SystemExit(f"edit '{edit}' is not CELL/CORNER/ATTRIBUTE*FACTOR or =VALUE")
    cell, corner, attribute, kind, change = match.groups()
    keys = [k for k in values if cell in ("*", k[0]) and corner in ("*", k[1])]
    if not keys or attribute not in values[keys[0]]:
        raise SystemExit(f"edit '{edit}' names nothing")
    for key in keys:
        old = values[key][attribute]
        if kind == "*":
            values[key][attribute] = f"{float(old) * float(change):.6g}"
        elif change in EDGES:
            values[key][attribute] = f"{measured[key][change] / 1e3:.6g}"
        elif change == "none":
            values[key][attribute] = None
        elif change == "garbled":
            values[key][attribute] = old[:3] + "x" + old[3:]
        else:
            raise SystemExit(f"edit '{edit}': unknown value {change}")

# Write each corner's copy
for corner in corners.split():
    text = open(f"{source}/{corner}/livote.lib").read()
    for (cell, where), attributes in values.items():
        if where != corner:
            continue
        pin = text.index("pin (D)", text.index(f"cell ({cell})"))
        end = text.index("timing (", pin)
        block = text[pin:end]
        for attribute, value in attributes.items():
            line = re.compile(rf"^(\s*){attribute} : [^;]*;\n", re.M)
            if not line.search(block):
                raise SystemExit(f"{corner} {cell} D has no {attribute}")
            block = line.sub("" if value is None else rf"\g<1>{attribute} : {value};\n", block, count=1)
        text = text[:pin] + block + text[end:]
    os.makedirs(f"{target}/{corner}", exist_ok=True)
    open(f"{target}/{corner}/livote.lib", "w").write(text)
PY
}

# Copy the kept logs and edit them: FOLDER:NAME*FACTOR scales a result (an edge with its 3 ns twin and charges.txt),
# FOLDER:NAME=TEXT replaces its value, FOLDER:NAME=delete drops its line, FOLDER:error adds an ngspice error,
# FOLDER:status=N and FOLDER:temp=T change the run's exit status and temperature, FOLDER:log=delete drops the log
logs() {
  local name=$1
  shift
  cp -r "$work/runs" "$work/$name" || fail "cannot copy the logs"
  "$PYTHON_EXE" - "$work/$name" "$@" <<'PY' || fail "cannot edit logs $name"
import os
import re
import sys

EDGES = ("low_rise", "low_fall", "high_rise", "high_fall")
folder, *edits = sys.argv[1:]
for edit in edits:
    match = re.fullmatch(r"(\w+):(\w+)(?:([*=])(.+))?", edit)
    if not match:
        raise SystemExit(f"edit '{edit}' is not FOLDER:NAME*FACTOR or FOLDER:NAME=VALUE")
    run, name, kind, change = match.groups()
    deck = "check_pin_charge_ac" if run.startswith("ac_") else "check_pin_charge"
    path = f"{folder}/{run}/{deck}.log"
    if name == "status":
        open(f"{folder}/{run}/status", "w").write(change + "\n")
        continue
    if name == "log":
        os.remove(path)
        continue
    text = open(path).read()
    if name == "error":
        text += "Error: a fault written by the test\n"
    elif name == "temp":
        text, count = re.subn(r"TEMP = \S+", f"TEMP = {change}", text)
        if not count:
            raise SystemExit(f"{path} has no TEMP")
    else:
        names = [name, f"{name}_early"] if kind == "*" and name in EDGES else [name]
        for each in names:
            pattern = re.compile(rf"^({each}\s*=\s*)(\S+)(.*\n)", re.M)
            if not pattern.search(text):
                raise SystemExit(f"{path} has no result {each}")
            if kind == "*":
                text = pattern.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * float(change):.6e}{m.group(3)}", text, count=1)
            elif change == "delete":
                text = pattern.sub("", text, count=1)
            else:
                text = pattern.sub(lambda m: f"{m.group(1)}{change}{m.group(3)}", text, count=1)
        if kind == "*" and name in EDGES:
            rows = []
            for row in open(f"{folder}/charges.txt"):
                fields = row.split()
                if f"{fields[0]}_{fields[1]}" == run:
                    column = 2 + EDGES.index(name)
                    fields[column] = f"{float(fields[column]) * float(change):.6f}"
                rows.append(" ".join(fields) + "\n")
            open(f"{folder}/charges.txt", "w").write("".join(rows))
    open(path, "w").write(text)
PY
}

# Run the check on saved logs and expect its status and a line
expect() {
  local name=$1 want=$2 pattern=$3 status=0 code
  shift 3
  case $want in pass) code=0 ;; fail) code=1 ;; *) code=2 ;; esac
  bash "$script" "$@" >"$work/$name.out" 2>&1 || status=$?
  if [ "$status" -ne "$code" ]; then
    sed 's/^/    /' "$work/$name.out"
    echo "  $name: unexpected, check_pin_charge.sh exited with $status, expected $code ($want)"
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

charges=$work/runs/charges.txt
saved=(--logs "$work/runs")
dfr_typ='livote_dfr_x1 +typ_1p20V_25C'

echo "Liberty at the measured charges: passes"
liberty exact "$charges"
expect exact pass 'PASS, 6 rows' "${saved[@]}" --lib-dir "$work/exact"

echo "capacitance of D of livote_dfr_x1 at typ 4.5% high, just inside 5%: passes"
liberty inside_high "$charges" livote_dfr_x1/typ_1p20V_25C/capacitance*1.045
expect inside_high pass "$dfr_typ .* 1\\.045 .* pass" "${saved[@]}" --lib-dir "$work/inside_high"

echo "capacitance 4.5% low, just inside 5%: passes"
liberty inside_low "$charges" livote_dfr_x1/typ_1p20V_25C/capacitance*0.955
expect inside_low pass "$dfr_typ .* 0\\.955 .* pass" "${saved[@]}" --lib-dir "$work/inside_low"

echo "capacitance 5.5% high, just past 5%: fails on that row alone"
liberty past_high "$charges" livote_dfr_x1/typ_1p20V_25C/capacitance*1.055
expect past_high fail '1 of 6 rows out of tolerance' "${saved[@]}" --lib-dir "$work/past_high"

echo "capacitance of livote_tmrdfr_x1 at slow 5.5% low, just past 5%: fails on that row alone"
liberty past_low "$charges" livote_tmrdfr_x1/slow_1p08V_125C/capacitance*0.945
expect past_low fail 'livote_tmrdfr_x1 +slow_1p08V_125C .* 0\.945 .* FAIL' "${saved[@]}" --lib-dir "$work/past_low"

echo "rise_capacitance of livote_tmrdfr_x1 at fast 5.5% low, capacitance right: fails"
liberty rise_low "$charges" livote_tmrdfr_x1/fast_1p32V_m40C/rise_capacitance*0.945
expect rise_low fail '1 of 6 rows out of tolerance' "${saved[@]}" --lib-dir "$work/rise_low"

echo "fall_capacitance of livote_dfr_x1 at slow 5.5% high, capacitance right: fails"
liberty fall_high "$charges" livote_dfr_x1/slow_1p08V_125C/fall_capacitance*1.055
expect fall_high fail '1 of 6 rows out of tolerance' "${saved[@]}" --lib-dir "$work/fall_high"

echo "no rise_capacitance or fall_capacitance: judged on capacitance alone and passes"
liberty no_edges "$charges" '*/*/rise_capacitance=none' '*/*/fall_capacitance=none'
expect no_edges pass "$dfr_typ .* none +none +pass" "${saved[@]}" --lib-dir "$work/no_edges"

echo "every D at its CLK high charges, as the characteriser gives today: fails on every row"
liberty clock_high "$charges" '*/*/capacitance=high_rise' '*/*/rise_capacitance=high_rise' '*/*/fall_capacitance=high_fall'
expect clock_high fail '6 of 6 rows out of tolerance' "${saved[@]}" --lib-dir "$work/clock_high"

echo "CLK low fall 30% above rise in the logs: the fall is the largest, the rise fails"
logs fall_larger livote_dfr_x1_typ_1p20V_25C:low_fall*1.3
liberty fall_larger "$work/fall_larger/charges.txt"
expect fall_larger pass 'PASS, 6 rows' --logs "$work/fall_larger" --lib-dir "$work/fall_larger"
liberty fall_larger_rise "$work/fall_larger/charges.txt" livote_dfr_x1/typ_1p20V_25C/capacitance=low_rise
expect fall_larger_rise fail "$dfr_typ .* FAIL" --logs "$work/fall_larger" --lib-dir "$work/fall_larger_rise"
liberty fall_larger_swapped "$work/fall_larger/charges.txt" livote_dfr_x1/typ_1p20V_25C/rise_capacitance=low_fall livote_dfr_x1/typ_1p20V_25C/fall_capacitance=low_rise
expect fall_larger_swapped fail "$dfr_typ .* FAIL" --logs "$work/fall_larger" --lib-dir "$work/fall_larger_swapped"

echo "CLK low rise 30% above fall in the logs: the rise is the largest, the fall fails"
logs rise_larger livote_dfr_x1_typ_1p20V_25C:low_rise*1.3
liberty rise_larger "$work/rise_larger/charges.txt"
expect rise_larger pass 'PASS, 6 rows' --logs "$work/rise_larger" --lib-dir "$work/rise_larger"
liberty rise_larger_fall "$work/rise_larger/charges.txt" livote_dfr_x1/typ_1p20V_25C/capacitance=low_fall
expect rise_larger_fall fail "$dfr_typ .* FAIL" --logs "$work/rise_larger" --lib-dir "$work/rise_larger_fall"

echo "CLK high rise of livote_tmrdfr_x1 at slow four times larger in the logs: CLK high is the largest, CLK low fails"
logs clock_high_larger livote_tmrdfr_x1_slow_1p08V_125C:high_rise*4
liberty clock_high_larger "$work/clock_high_larger/charges.txt"
expect clock_high_larger pass 'PASS, 6 rows' --logs "$work/clock_high_larger" --lib-dir "$work/clock_high_larger"
liberty clock_high_larger_low "$work/clock_high_larger/charges.txt" livote_tmrdfr_x1/slow_1p08V_125C/capacitance=low_rise
expect clock_high_larger_low fail 'livote_tmrdfr_x1 +slow_1p08V_125C .* FAIL' --logs "$work/clock_high_larger" --lib-dir "$work/clock_high_larger_low"

echo "missing Liberty at the slow corner: fails"
expect missing_liberty unreadable 'is missing' "${saved[@]}" --lib-dir "$work/exact" --lib slow_1p08V_125C="$work/absent.lib"

echo "garbled capacitance of D: fails"
liberty garbled_liberty "$charges" livote_tmrdfr_x1/fast_1p32V_m40C/capacitance=garbled
expect garbled_liberty unreadable 'unreadable: .* is no number' "${saved[@]}" --lib-dir "$work/garbled_liberty"

echo "a charge missing from a log: fails"
logs missing_result livote_tmrdfr_x1_typ_1p20V_25C:high_fall=delete
expect missing_result unreadable 'unreadable: .*no result high_fall' --logs "$work/missing_result" --lib-dir "$work/exact"

echo "a garbled charge in a log: fails"
logs garbled_result livote_dfr_x1_fast_1p32V_m40C:low_rise=-1.07x2e-14
expect garbled_result unreadable 'unreadable: .* is no number' --logs "$work/garbled_result" --lib-dir "$work/exact"

echo "a rising charge of the wrong sign, as from a swapped edge: fails"
logs wrong_sign livote_dfr_x1_slow_1p08V_125C:low_rise*-1
expect wrong_sign unreadable 'unreadable: .*wrong sign' --logs "$work/wrong_sign" --lib-dir "$work/exact"

echo "a charge 10% short at 3 ns: fails as not settled"
logs unsettled livote_dfr_x1_typ_1p20V_25C:low_rise_early*0.9
expect unsettled unreadable 'unreadable: .*not settled' --logs "$work/unsettled" --lib-dir "$work/exact"

echo "Q high in a log: fails"
logs q_high livote_tmrdfr_x1_fast_1p32V_m40C:q_high_rise=1.3
expect q_high unreadable 'unreadable: .*not low' --logs "$work/q_high" --lib-dir "$work/exact"

echo "a log run at the wrong temperature: fails"
logs wrong_temperature livote_dfr_x1_slow_1p08V_125C:temp=25.000000
expect wrong_temperature unreadable 'unreadable: .*not 125' --logs "$work/wrong_temperature" --lib-dir "$work/exact"

echo "an ngspice error in a log: fails"
logs ngspice_error livote_tmrdfr_x1_slow_1p08V_125C:error
expect ngspice_error unreadable 'ngspice reported an error' --logs "$work/ngspice_error" --lib-dir "$work/exact"

echo "an ngspice exit status of 1: fails"
logs ngspice_status livote_dfr_x1_fast_1p32V_m40C:status=1
expect ngspice_status unreadable 'ngspice failed' --logs "$work/ngspice_status" --lib-dir "$work/exact"

echo "AC capacitance with CLK low halved: the cross-check fails"
logs ac_half ac_livote_dfr_x1_typ_1p20V_25C:clk0_d0_cap*0.5 ac_livote_dfr_x1_typ_1p20V_25C:clk0_d1_cap*0.5
expect ac_half fail 'cross-check .*CLK low: .*FAIL' --logs "$work/ac_half" --lib-dir "$work/exact"

echo "AC log missing: fails"
logs ac_missing ac_livote_dfr_x1_typ_1p20V_25C:log=delete
expect ac_missing unreadable 'check_pin_charge_ac.log is missing' --logs "$work/ac_missing" --lib-dir "$work/exact"

echo "netlist with Q and D swapped in the port list: fails before ngspice"
mkdir -p "$work/ports"
cp "$netlist_dir"/livote_dfr_x1.spice "$netlist_dir"/livote_tmrdfr_x1.spice "$work/ports/"
sed -i 's/^\.subckt livote_tmrdfr_x1 Q CLK D /.subckt livote_tmrdfr_x1 D CLK Q /' "$work/ports/livote_tmrdfr_x1.spice"
expect ports unreadable "ports are 'D CLK Q RESET_B VDD VSS'" --lib-dir "$work/exact" --netlist-dir "$work/ports"

echo "missing netlist: fails before ngspice"
expect missing_netlist unreadable 'livote_dfr_x1.spice is missing' --lib-dir "$work/exact" --netlist-dir "$work/absent"

[ "$failed" -eq 0 ] || fail "$failed of $((passed + failed)) cases unexpected, $bench"
echo "test_check_pin_charge: PASS, $passed cases, $bench"
