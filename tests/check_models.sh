#!/usr/bin/env bash
# Voter model checks at the typical corner

set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
lib=$root/build/lib/typ_1p20V_25C/livote.lib
netlist=$root/build/extracted/livote_maj3_x1.spice
cdl=$root/cells/livote_maj3_x1.cdl
PYTHON_EXE=${PYTHON_EXE:-python3}
start=$(date +%s)

fail() {
  echo "check_models: FAIL: $*"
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
echo "check_models: livote_maj3_x1, typ_1p20V_25C (mos_tt, 1.2 V, 25 C)"
echo "check_models: Liberty $lib"
echo "check_models: netlist $netlist"
[ -s "$lib" ] || fail "Liberty $lib is missing or empty"
[ -s "$netlist" ] || fail "netlist $netlist is missing or empty"
[ -s "$cdl" ] || fail "schematic $cdl is missing"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
[ -s "$models/sg13g2_moslv_parm.lib" ] || fail "no sg13g2_moslv_parm.lib under $models"
ports=$(awk 'tolower($1) == ".subckt" && $2 == "livote_maj3_x1" { $1 = $2 = ""; print }' "$netlist" | xargs)
[ "$ports" = "Y A B C VDD VSS" ] || fail "netlist ports are '$ports', the decks need Y A B C VDD VSS"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
command -v "$PYTHON_EXE" >/dev/null || fail "$PYTHON_EXE is missing"

# Set up a run folder with the kit's ngspice set-up
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
export PDK=ihp-sg13g2 PDK_ROOT OMP_NUM_THREADS=1
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/" || fail "cannot copy the kit's .spiceinit"
cp "$netlist" "$run/livote_maj3_x1.spice"
cp "$root/tests/cases/check_leakage.sp" "$root/tests/cases/check_arc.sp" "$root/tests/liberty_tree.py" "$run/" || fail "decks or the Liberty reader missing under tests/"

# Write the reader for the Liberty, the decks' logs and the model card
cat >"$run/models.py" <<'EOF'
import math
import re
import sys

from liberty_tree import Unreadable, number, read_library, spice_number, table_value

EPSILON0 = 8.8541878128e-12
CELL = "livote_maj3_x1"


def read_liberty(path):
    return read_library(path).find("cell", CELL)


def arc_table(cell, kind, table, slew, load):
    pin = cell.find("pin", "Y")
    group = pin.find(kind, related_pin="A").find(table)
    return table_value(group, slew, load, f"Liberty A->Y {table}")


# ngspice results, one 'name = value' line each
def results(path):
    found = {}
    for line in open(path, errors="replace"):
        match = re.match(r"^\s*([\w()#]+)\s*=\s*(\S+)(.*)$", line)
        if match:
            found[match.group(1).lower()] = (match.group(2), match.group(3))
    return found


def result(found, name, log):
    if name not in found:
        raise Unreadable(f"{log}: no result {name}")
    return number(found[name][0], f"{log}: {name}")


def window(found, name, log):
    match = re.search(r"from=\s*(\S+)\s+to=\s*(\S+)", found.get(name, ("", ""))[1])
    if not match:
        raise Unreadable(f"{log}: no window for {name}")
    return number(match.group(2), log) - number(match.group(1), log)


def deck_params(path):
    params = {}
    for line in open(path):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.e]+)(?=\s|$)", line):
                params[name] = number(value, f"{path}: {name}")
    return params


def leakage_states(log):
    found = results(log)
    states = {}
    for copy in range(1, 5):
        vdd = result(found, f"v(vdd{copy})", log)
        bits, power = "", 0.0
        for node in ("vdd", "a", "b", "c"):
            volts = result(found, f"v({node}{copy})", log)
            power -= volts * result(found, f"i(v{node}{copy})", log)
            if node != "vdd":
                bits += "1" if volts > vdd / 2 else "0"
        majority = bits.count("1") >= 2
        if abs(result(found, f"v(y{copy})", log) - (vdd if majority else 0.0)) > 0.1 * vdd:
            raise Unreadable(f"{log}: output of copy {copy} contradicts the majority of A B C = {bits}")
        states[bits] = {"all": power, "vdd": -vdd * result(found, f"i(vvdd{copy})", log)}
    return states


def compare(label, unit, liberty, own, low, high, scale=1.0):
    ratio = liberty / own if own else math.inf
    verdict = "pass" if low <= ratio <= high else "FAIL"
    print(f"  {label}: Liberty {liberty * scale:.6g} {unit}, own {own * scale:.6g} {unit}, ratio {ratio:.4f}, tolerance {low:g} to {high:g}: {verdict}")
    return verdict == "pass"


# Gate-area estimate of an input's capacitance, in pF
def pin_capacitance(lib, cdl, netlist, models):
    cell = read_liberty(lib)
    liberty = number(cell.find("pin", "A").attr("capacitance"), "Liberty pin A capacitance")

    # Corner multipliers and the extracted devices' pre_layout switch
    corner, inside = {}, False
    for line in open(f"{models}/cornerMOSlv.lib"):
        words = line.split()
        if words[:2] == [".LIB", "mos_tt"]:
            inside = True
        elif words[:1] == [".ENDL"]:
            inside = False
        elif inside and words[:1] == [".param"]:
            name, value = "".join(words[1:]).split("=")
            corner[name] = number(value, f"cornerMOSlv.lib {name}")
    layouts = set(re.findall(r"pre_layout=(\S+)", open(netlist).read()))
    if len(layouts) > 1:
        raise Unreadable(f"{netlist}: mixed pre_layout values {layouts}")
    names = dict(corner, ng=1.0, rfmode=0.0, pre_layout=number(layouts.pop(), "pre_layout") if layouts else 1.0)

    # Model-card terms of each device type
    card = open(f"{models}/sg13g2_moslv_parm.lib").read()
    terms = {}
    for device in ("nmos", "pmos"):
        body = re.search(rf"^\.model sg13g2_lv_{device}_psp .*?\n((?:\+.*\n)+)", card, flags=re.M)
        if not body:
            raise Unreadable(f"sg13g2_moslv_parm.lib: no model sg13g2_lv_{device}_psp")
        values = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", body.group(1)))
        terms[device] = {}
        for name in ("toxo", "epsroxo", "lov", "cfrw"):
            try:
                terms[device][name] = float(eval(values[name].strip("'"), {"__builtins__": {}}, names))
            except Exception as error:
                raise Unreadable(f"sg13g2_lv_{device}_psp {name}: {error}")
        print(f"  sg13g2_lv_{device}_psp: TOXO {terms[device]['toxo'] * 1e9:.4f} nm, EPSROXO {terms[device]['epsroxo']:g}, "
              f"LOV {terms[device]['lov'] * 1e9:.2f} nm, CFRW {terms[device]['cfrw'] * 1e15:.3f} fF (pre_layout={names['pre_layout']:g})")

    # Take the drawn W L of every gate on A, which already spans the overlap LOV at both
    # ends of the channel, and add the outer fringe CFRW on both sides
    text = re.sub(r"\n\+", " ", open(cdl).read())
    gate = fringe = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Mm" or len(words) < 6 or words[2].upper() != "A":
            continue
        device = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(words[5].lower())
        if device is None:
            raise Unreadable(f"{cdl}: {words[0]} uses unknown device {words[5]}")
        sizes = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
        width, length = spice_number(sizes["w"], f"{words[0]} w"), spice_number(sizes["l"], f"{words[0]} l")
        card = terms[device]
        area = EPSILON0 * card["epsroxo"] / card["toxo"] * width * length
        edge = 2 * card["cfrw"] * width / 1e-6
        print(f"  {words[0]} {device} W {width * 1e6:.3g} um L {length * 1e6:.3g} um: Cox W L {area * 1e15:.3f} fF, fringe {edge * 1e15:.3f} fF")
        gate, fringe = gate + area, fringe + edge
    if gate == 0.0:
        raise Unreadable(f"{cdl}: no device has its gate on A")

    # Extracted wiring on A
    wiring = 0.0
    for line in open(netlist):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and "A" in words[1:3]:
            wiring += spice_number(words[3], f"{netlist}: {words[0]}")
    own = gate + fringe + wiring
    print(f"  estimate: gates {gate * 1e15:.3f} fF + fringe {fringe * 1e15:.3f} fF + wiring {wiring * 1e15:.3f} fF = {own * 1e15:.3f} fF")

    # Expect the Liberty between 0.45 and 1.0 of the estimate. The estimate holds every
    # channel in full inversion over the whole swing, but a channel holds inversion charge
    # only past its threshold, so the driver's charge should come out below it. A doubled
    # or a halved value falls outside.
    return compare("pin capacitance A", "fF", liberty, own * 1e12, 0.45, 1.0, 1e3)


def leakage(lib, log):
    cell = read_liberty(lib)
    group = cell.find("leakage_power", when="A&!B&C")
    liberty = number(group.attr("value"), "Liberty leakage A&!B&C")
    states = leakage_states(log)
    own = states["101"]["all"] * 1e12
    print(f"  A=1 B=0 C=1: VDD {states['101']['vdd'] * 1e12:.4g} pW, all sources {own:.4g} pW")
    return compare("leakage A&!B&C", "pW", liberty, own, 0.95, 1.05)


# Side states of the copies in check_arc.sp, and the copies at each load
SIDES = {1: "B=1 C=0", 2: "B=0 C=1", 3: "B=1 C=0", 4: "B=0 C=1"}
LOADS = {"light": (1, 2), "heavy": (3, 4)}
STATE_BITS = {1: ("110", "010"), 2: ("101", "001"), 3: ("110", "010"), 4: ("101", "001")}


def arc(lib, deck, log, leak_log):
    cell = read_liberty(lib)
    params = deck_params(deck)
    found = results(log)
    vdd, slew = params["vdd"], params["ramp"] * 0.6 * 1e9
    states = leakage_states(leak_log)
    passed, separated = True, False

    # Delay, the slower side state, with cell_fall beside it for a swapped edge
    print("  delay (cell_rise, tolerance 3 %):")
    for name, copies in LOADS.items():
        load = params[name] * 1e12
        rises = {c: result(found, f"rise{c}", log) for c in copies}
        slow = max(copies, key=lambda c: rises[c])
        for c in copies:
            print(f"    slew {slew:g} ns, load {load:g} pF, {SIDES[c]}: rise {rises[c] * 1e9:.6g} ns, fall {result(found, f'fall{c}', log) * 1e9:.6g} ns")
        liberty = arc_table(cell, "timing", "cell_rise", slew, load)
        other = arc_table(cell, "timing", "cell_fall", slew, load)
        apart = abs(other / liberty - 1.0) > 0.03
        separated = separated or apart
        passed &= compare(f"A->Y cell_rise at {slew:g} ns, {load:g} pF (slowest {SIDES[slow]})", "ns", liberty, rises[slow] * 1e9, 0.97, 1.03)
        print(f"    Liberty cell_fall/cell_rise here is {other / liberty:.4f}, so a swapped edge would {'fail' if apart else 'pass'} at this point")
    if not separated:
        print("  FAIL: no checked point has cell_rise and cell_fall 3 % apart, so a swapped edge cannot be told")
        passed = False

    # Pair the rise of the slower rising state with the fall of the slower falling one,
    # because each Liberty power table follows its own delay table
    print("  energy (rise_power + fall_power, tolerance 10 %):")
    for name, copies in LOADS.items():
        load = params[name]
        rise, fall = {}, {}
        for c in copies:
            top, end = result(found, f"top{c}", log), result(found, f"end{c}", log)
            if top < 0.98 * vdd or end > 0.02 * vdd:
                raise Unreadable(f"{log}: copy {c} has not settled ({top:.3f} V at the split, {end:.3f} V at the end)")
            high, low = STATE_BITS[c]
            rise[c] = -vdd * result(found, f"up{c}", log) - states[high]["vdd"] * window(found, f"up{c}", log) - load * vdd * vdd
            fall[c] = -vdd * result(found, f"down{c}", log) - states[low]["vdd"] * window(found, f"down{c}", log)
            print(f"    load {load * 1e12:g} pF, {SIDES[c]}: full cycle {(rise[c] + fall[c]) * 1e12:.6g} pJ (rise {rise[c] * 1e12:.6g}, fall {fall[c] * 1e12:.6g})")
        slow_rise = max(copies, key=lambda c: result(found, f"rise{c}", log))
        slow_fall = max(copies, key=lambda c: result(found, f"fall{c}", log))
        liberty = arc_table(cell, "internal_power", "rise_power", slew, load * 1e12) + arc_table(cell, "internal_power", "fall_power", slew, load * 1e12)
        own = (rise[slow_rise] + fall[slow_fall]) * 1e12
        label = f"A->Y energy at {slew:g} ns, {load * 1e12:g} pF (rise {SIDES[slow_rise]}, fall {SIDES[slow_fall]})"
        passed &= compare(label, "pJ", liberty, own, 0.9, 1.1)
    return passed


try:
    command, args = sys.argv[1], sys.argv[2:]
    outcome = {"pin_capacitance": pin_capacitance, "leakage": leakage, "arc": arc}[command](*args)
except Unreadable as error:
    print(f"  unreadable: {error}")
    sys.exit(2)
except (OSError, KeyError) as error:
    print(f"  unreadable: {error!r}")
    sys.exit(2)
sys.exit(0 if outcome else 1)
EOF

failed=0

# Run one check, where status 1 is out of tolerance and any other failure stops the run
check() {
  "$PYTHON_EXE" "$run/models.py" "$@"
  case $? in
    0) ;;
    1) failed=$((failed + 1)) ;;
    *) fail "$1: stopped on an unreadable input" ;;
  esac
}

# Run one deck in the run folder and refuse any ngspice error
simulate() {
  local deck=$1 status=0
  (cd "$run" && ngspice -b "$deck.sp" >"$deck.log" 2>&1) || status=$?
  if grep -i -m 3 -E '^\s*error|fatal' "$run/$deck.log"; then
    fail "ngspice reported an error on $deck.sp (exit status $status)"
  fi
  [ "$status" -eq 0 ] || { tail -n 5 "$run/$deck.log"; fail "ngspice failed on $deck.sp (exit status $status)"; }
}

echo "check_models: pin capacitance of A against a gate-area estimate"
check pin_capacitance "$lib" "$cdl" "$netlist" "$models"

echo "check_models: leakage against a DC operating point (check_leakage.sp)"
simulate check_leakage
check leakage "$lib" "$run/check_leakage.log"

echo "check_models: A->Y delay and energy against one input cycle (check_arc.sp)"
simulate check_arc
check arc "$lib" "$run/check_arc.sp" "$run/check_arc.log" "$run/check_leakage.log"

seconds=$(($(date +%s) - start))
if [ "$failed" -ne 0 ]; then
  echo "check_models: FAIL: $failed check(s) out of tolerance, $seconds s"
  exit 1
fi
echo "check_models: PASS, $seconds s"
