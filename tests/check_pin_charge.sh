#!/usr/bin/env bash
# Flip-flop D charge against the Liberty

set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
lib_dir=$root/build/lib
netlist_dir=$root/build/extracted
PYTHON_EXE=${PYTHON_EXE:-python3}
start=$(date +%s)
cells="livote_dfr_x1 livote_tmrdfr_x1"
corners="typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C"
declare -A process=([typ_1p20V_25C]=tt [slow_1p08V_125C]=ss [fast_1p32V_m40C]=ff)
declare -A temp=([typ_1p20V_25C]=25 [slow_1p08V_125C]=125 [fast_1p32V_m40C]=-40)
declare -A vdd=([typ_1p20V_25C]=1.2 [slow_1p08V_125C]=1.08 [fast_1p32V_m40C]=1.32)
declare -A lib
keep=
logs=
runs="no ngspice run"

# A value out of tolerance exits with 1, and a missing or unreadable input with 2, so that a test can tell them apart
fail() {
  echo "check_pin_charge: FAIL: $*, $runs, $(($(date +%s) - start)) s"
  exit 2
}

# Read the options
usage="use --lib-dir DIR, --lib CORNER=PATH, --netlist-dir DIR, --keep DIR and --logs DIR"
while [ $# -gt 0 ]; do
  case $1 in
    --lib-dir) [ $# -ge 2 ] || fail "--lib-dir needs a folder"; lib_dir=$2; shift 2 ;;
    --lib)
      [ $# -ge 2 ] && [[ $2 == *=* ]] || fail "--lib needs CORNER=PATH"
      [ -n "${process[${2%%=*}]:-}" ] || fail "--lib names corner '${2%%=*}', not one of $corners"
      lib[${2%%=*}]=${2#*=}
      shift 2 ;;
    --netlist-dir) [ $# -ge 2 ] || fail "--netlist-dir needs a folder"; netlist_dir=$2; shift 2 ;;
    --keep) [ $# -ge 2 ] || fail "--keep needs a folder"; keep=$2; shift 2 ;;
    --logs) [ $# -ge 2 ] || fail "--logs needs a folder"; logs=$2; shift 2 ;;
    *) fail "unknown option $1 ($usage)" ;;
  esac
done
[ -z "$keep" ] || [ -z "$logs" ] || fail "--keep and --logs exclude each other"

# Check the Liberty files and the tools
echo "check_pin_charge: D of $cells with CLK low and high, 0.3294 ns ramps, 0.0648 pF on Q, tests/cases/check_pin_charge.sp at a 2.5 ps step"
for corner in $corners; do
  lib[$corner]=${lib[$corner]:-$lib_dir/$corner/livote.lib}
  echo "check_pin_charge: $corner Liberty ${lib[$corner]}"
  [ -s "${lib[$corner]}" ] || fail "Liberty ${lib[$corner]} is missing or empty"
done
command -v "$PYTHON_EXE" >/dev/null || fail "$PYTHON_EXE is missing"
[ -s "$root/tests/liberty_tree.py" ] || fail "Liberty reader tests/liberty_tree.py is missing"

# Write one run folder for each cell and corner, and one for the cross-check
setup() {
  local folder=$1 cell=$2 corner=$3 deck=$4 netlist=$netlist_dir/$2.spice
  mkdir -p "$folder" || fail "cannot make $folder"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/" || fail "cannot copy the kit's .spiceinit"
  cp "$netlist" "$folder/$cell.spice" || fail "cannot copy $netlist"
  cp "$root/tests/cases/$deck" "$folder/" || fail "deck tests/cases/$deck is missing"
  printf '* %s\n.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s\n' "$corner" "${process[$corner]}" "${temp[$corner]}" "${vdd[$corner]}" >"$folder/corner.spice"
  printf '.include %s.spice\nXdut q clk d reset_b vdd vss %s\n' "$cell" "$cell" >"$folder/cell.spice"
}

# Run one deck and keep its status and CPU seconds beside the log
simulate() {
  local folder=$1 deck=$2 label=$3 status=0 TIMEFORMAT=%U+%S
  { time (cd "$folder" && ngspice -b "$deck.sp" >"$deck.log" 2>&1); } 2>"$folder/cpu" || status=$?
  echo "$status" >"$folder/status"
  echo "check_pin_charge: $label done, exit status $status, $(awk -F+ '{ print $1 + $2 }' "$folder/cpu") s CPU"
}

if [ -z "$logs" ]; then
  # Check the netlists and the kit
  [ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
  [ -s "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" ] || fail "cornerMOSlv.lib is missing under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
  command -v ngspice >/dev/null || fail "ngspice is not on PATH"
  for cell in $cells; do
    netlist=$netlist_dir/$cell.spice
    echo "check_pin_charge: netlist $netlist"
    [ -s "$netlist" ] || fail "netlist $netlist is missing or empty"
    ports=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { $1 = $2 = ""; print }' "$netlist" | xargs)
    [ "$ports" = "Q CLK D RESET_B VDD VSS" ] || fail "netlist $netlist ports are '$ports', the deck needs Q CLK D RESET_B VDD VSS"
  done
  grep -q -w m1 "$netlist_dir/livote_dfr_x1.spice" || fail "netlist livote_dfr_x1 has no master node m1 for the cross-check"

  # Set up the run folders
  if [ -n "$keep" ]; then
    run=$keep
    mkdir -p "$run" || fail "cannot make $run"
  else
    run=$(mktemp -d)
    trap 'rm -rf "$run"' EXIT
  fi
  export PDK=ihp-sg13g2 PDK_ROOT OMP_NUM_THREADS=1
  for cell in $cells; do
    for corner in $corners; do
      setup "$run/${cell}_$corner" "$cell" "$corner" check_pin_charge.sp
    done
  done
  setup "$run/ac_livote_dfr_x1_typ_1p20V_25C" livote_dfr_x1 typ_1p20V_25C check_pin_charge_ac.sp

  # Run the decks two at a time
  runs="7 ngspice runs"
  for cell in $cells; do
    for corner in $corners; do
      echo "check_pin_charge: running $cell at $corner"
      simulate "$run/${cell}_$corner" check_pin_charge "$cell at $corner" &
      [ "$(jobs -rp | wc -l)" -lt 2 ] || wait -n
    done
  done
  echo "check_pin_charge: running the AC cross-check of livote_dfr_x1 at typ_1p20V_25C"
  simulate "$run/ac_livote_dfr_x1_typ_1p20V_25C" check_pin_charge_ac "AC cross-check" &
  wait
else
  echo "check_pin_charge: judging the logs kept in $logs, no ngspice run"
  run=$logs
  [ -d "$run" ] || fail "log folder $run is missing"
fi

# Check every run's status, errors and CPU
folders=()
for cell in $cells; do
  for corner in $corners; do
    folders+=("${cell}_$corner")
  done
done
folders+=(ac_livote_dfr_x1_typ_1p20V_25C)
cpu=0
for name in "${folders[@]}"; do
  deck=check_pin_charge
  [ "${name#ac_}" = "$name" ] || deck=check_pin_charge_ac
  log=$run/$name/$deck.log
  [ -s "$log" ] || fail "log $log is missing"
  [ -s "$run/$name/status" ] && [ -s "$run/$name/cpu" ] || fail "status or CPU of $run/$name is missing"
  grep -i -m 3 -E '^\s*error|fatal|too small' "$log" && fail "ngspice reported an error in $log"
  [ "$(cat "$run/$name/status")" = 0 ] || { tail -n 5 "$log"; fail "ngspice failed in $run/$name (exit status $(cat "$run/$name/status"))"; }
  cpu=$(awk -F+ -v sum="$cpu" 'NF == 2 && $1 ~ /^[0-9.]+$/ && $2 ~ /^[0-9.]+$/ { print sum + $1 + $2; exit } { exit 1 }' "$run/$name/cpu") ||
    fail "CPU of $run/$name is unreadable"
done
runs="${#folders[@]} ngspice runs, $cpu s CPU"
[ -z "$logs" ] || runs="${#folders[@]} saved ngspice runs of $cpu s CPU, none run here"

# Compare each charge with the Liberty, and the typical one with the small-signal capacitance
libs=()
for corner in $corners; do
  libs+=("$corner=${process[$corner]}=${temp[$corner]}=${vdd[$corner]}=${lib[$corner]}")
done
PYTHONPATH=$root/tests "$PYTHON_EXE" - "$run" "$cells" "${libs[@]}" <<'PY'
import re
import sys

from liberty_tree import Unreadable, number, read_library

TOLERANCE = 0.05
AGREEMENT = 0.25
SETTLE = 0.01
EDGES = ("low_rise", "low_fall", "high_rise", "high_fall")
POSITIONS = ("q_low_rise", "q_low_fall", "q_high_rise", "q_high_fall")
STATES = ("clk0_d0", "clk0_d1", "clk1_d0", "clk1_d1")


def results(path, names):
    found = {}
    for line in open(path, errors="replace"):
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise Unreadable(f"{path}: result {match.group(1)} printed twice")
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise Unreadable(f"{path}: no result {', '.join(missing)}")
    return found


def check_temperature(path, temp):
    seen = set(re.findall(r"TEMP = (\S+)", open(path, errors="replace").read()))
    if not seen or any(abs(float(t) - temp) > 1e-6 for t in seen):
        raise Unreadable(f"{path}: ran at TEMP {', '.join(sorted(seen)) or 'unknown'}, not {temp:g}")


# Charge over each swing, in fF at the corner's VDD
def charges(path, vdd, temp):
    check_temperature(path, temp)
    names = EDGES + tuple(f"{edge}_early" for edge in EDGES) + POSITIONS
    found = results(path, names)
    capacitance = {}
    for edge in EDGES:
        sign = -1.0 if edge.endswith("rise") else 1.0
        full, early = sign * found[edge], sign * found[f"{edge}_early"]
        if full <= 0.0:
            raise Unreadable(f"{path}: {edge} charge {found[edge]:.4e} C has the wrong sign for the D source")
        if abs(full - early) > SETTLE * full:
            raise Unreadable(f"{path}: {edge} charge not settled, {early:.4e} C at 3 ns and {full:.4e} C at 4 ns")
        capacitance[edge] = full / vdd * 1e15
    for name in POSITIONS:
        if not -0.1 * vdd < found[name] < 0.1 * vdd:
            raise Unreadable(f"{path}: Q stood at {found[name]:.3f} V at the end of {name[2:]}, not low")
    return capacitance


# D capacitances of a cell in the Liberty, in fF, None where the Liberty has none
def liberty_values(library, cell, path):
    pin = library.find("cell", cell).find("pin", "D")
    values = {}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if name == "capacitance" or name in pin.attrs:
            values[name] = number(pin.attr(name), f"{path}: {cell} D {name}") * 1e3
        else:
            values[name] = None
    return values


run, cells = sys.argv[1], sys.argv[2].split()
corners = []
for item in sys.argv[3:]:
    name, process, temp, vdd, path = item.split("=", 4)
    corners.append((name, float(temp), float(vdd), path))
rows = []
try:
    for corner, temp, vdd, path in corners:
        library = read_library(path)
        for cell in cells:
            measured = charges(f"{run}/{cell}_{corner}/check_pin_charge.log", vdd, temp)
            rows.append((cell, corner, measured, liberty_values(library, cell, path)))
    log = f"{run}/ac_livote_dfr_x1_typ_1p20V_25C/check_pin_charge_ac.log"
    check_temperature(log, corners[0][1])
    names = tuple(f"{state}_{kind}" for state in STATES for kind in ("q", "m1", "cap"))
    small = results(log, names)
except (Unreadable, OSError, ValueError) as error:
    print(f"check_pin_charge: unreadable: {error}")
    sys.exit(2)

# Keep the charges for the script's test
with open(f"{run}/charges.txt", "w") as out:
    for cell, corner, measured, _ in rows:
        out.write(" ".join([cell, corner] + [f"{measured[edge]:.6f}" for edge in EDGES]) + "\n")

# Judge each cell and corner
ratio = lambda value, want: "none" if value is None else f"{value:7.3f} {value / want:5.3f}"
inside = lambda value, want: value is None or abs(value / want - 1.0) <= TOLERANCE + 1e-9
print("check_pin_charge: D charge / VDD in fF; Liberty in fF and its ratio to the charge, which must lie within 0.95 to 1.05")
print(f"check_pin_charge: {'cell':<17} {'corner':<16} {'CLK low rise':>12} {'fall':>7} {'CLK high rise':>13} {'fall':>7} "
      f"{'largest':>7} {'capacitance':>13} {'rise_capacitance':>16} {'fall_capacitance':>16}  verdict")
failed = 0
for cell, corner, measured, liberty in rows:
    largest = max(measured.values())
    rise = max(measured["low_rise"], measured["high_rise"])
    fall = max(measured["low_fall"], measured["high_fall"])
    good = inside(liberty["capacitance"], largest) and inside(liberty["rise_capacitance"], rise) and inside(liberty["fall_capacitance"], fall)
    failed += not good
    print(f"check_pin_charge: {cell:<17} {corner:<16} {measured['low_rise']:12.3f} {measured['low_fall']:7.3f} "
          f"{measured['high_rise']:13.3f} {measured['high_fall']:7.3f} {largest:7.3f} {ratio(liberty['capacitance'], largest):>13} "
          f"{ratio(liberty['rise_capacitance'], rise):>16} {ratio(liberty['fall_capacitance'], fall):>16}  {'pass' if good else 'FAIL'}")

# Check the cross-check's operating points: Q low, the master at D with CLK low and low with CLK high
vdd = corners[0][2]
for state in STATES:
    level = vdd if state == "clk0_d1" else 0.0
    if abs(small[f"{state}_q"]) > 0.1 * vdd or abs(small[f"{state}_m1"] - level) > 0.1 * vdd:
        print(f"check_pin_charge: unreadable: cross-check {state} stood at Q {small[f'{state}_q']:.3f} V, m1 {small[f'{state}_m1']:.3f} V")
        sys.exit(2)

# Compare the small-signal capacitance with the transient, each the mean of two
transient = next(measured for cell, corner, measured, _ in rows if (cell, corner) == ("livote_dfr_x1", corners[0][0]))
agreed = True
for side, clock in (("low", "clk0"), ("high", "clk1")):
    low, high = small[f"{clock}_d0_cap"] * 1e15, small[f"{clock}_d1_cap"] * 1e15
    swing = (transient[f"{side}_rise"] + transient[f"{side}_fall"]) / 2
    share = (low + high) / 2 / swing
    good = abs(share - 1.0) <= AGREEMENT
    agreed &= good
    print(f"check_pin_charge: cross-check livote_dfr_x1 {corners[0][0]} CLK {side}: AC at 10 MHz {low:.3f} fF with D low, {high:.3f} fF with D high, "
          f"mean {(low + high) / 2:.3f} fF; transient mean {swing:.3f} fF; ratio {share:.3f}: {'pass' if good else 'FAIL'} (within 0.75 to 1.25)")

if failed or not agreed:
    what = [f"{failed} of {len(rows)} rows out of tolerance"] if failed else []
    what += [] if agreed else ["the cross-check disagrees"]
    print(f"check_pin_charge: {', '.join(what)}")
    sys.exit(3)
print(f"check_pin_charge: all {len(rows)} rows within tolerance")
PY
result=$?
seconds=$(($(date +%s) - start))
case $result in
  0) echo "check_pin_charge: PASS, 6 rows, $runs, $seconds s" ;;
  3) echo "check_pin_charge: FAIL, $runs, $seconds s"; exit 1 ;;
  *) fail "stopped on an unreadable input" ;;
esac
