#!/usr/bin/env bash
# Tests of the replica check, flow/tmr_check.py, on small netlists
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/fifo_tmr
kit_lib=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
out=$(mktemp)
trap 'rm -f "$out"' EXIT
failures=0

# The committed cases are those that make_cases.py writes
echo "test_fifo_tmr: the cases are make_cases.py's"
fresh=$(mktemp -d)
python3 $cases/make_cases.py "$fresh" > /dev/null || { echo "test_fifo_tmr: FAIL: make_cases.py failed"; failures=$((failures + 1)); }
for made in "$fresh"/*.v; do
    if ! cmp -s "$made" "$cases/$(basename "$made")"; then
        echo "test_fifo_tmr: FAIL: $cases/$(basename "$made") is not what make_cases.py writes"
        failures=$((failures + 1))
    fi
done
rm -rf "$fresh"

check() {
    python3 flow/tmr_check.py "$kit_lib" --plain "$1" --tripled "$2" > "$out" 2>&1
}

# The plain case is a two-stage chain. The tripled one holds three chains, one fed through buffers, and the
# other cases add an inverter after the vote, a tie cell on each replica's reset, a gate cloned twice in front
# of the first stages, and 13 inverters after the vote, which fill the check's 16 cells of a voter cone.
for tripled in tripled vote_read ties clones inverters_13; do
    if check $cases/plain.v $cases/$tripled.v; then
        echo "test_fifo_tmr: ok: $tripled: $(tail -n 1 "$out")"
    else
        echo "test_fifo_tmr: FAIL: $tripled failed:"
        cat "$out"
        failures=$((failures + 1))
    fi
done

# Require a failure that says why
expect_failure() {
    local what=$1 says=$2 plain=$3 tripled=$4
    if check "$plain" "$tripled"; then
        echo "test_fifo_tmr: FAIL: $what was accepted"
        failures=$((failures + 1))
    elif grep -qF -- "$says" "$out"; then
        echo "test_fifo_tmr: ok: $what fails: $(grep -F -- "$says" "$out" | head -n 1)"
    else
        echo "test_fifo_tmr: FAIL: $what failed without '$says':"
        cat "$out"
        failures=$((failures + 1))
    fi
}

# One under and one over three for each register, and six flip-flops in wrong groups
expect_failure "a merged replica, five flip-flops" "a group of 2 replicas: ra1 rc1" $cases/plain.v $cases/merged.v
expect_failure "a merged replica, five flip-flops" "5 flip-flops, where three for each of 2 registers are 6" $cases/plain.v $cases/merged.v
expect_failure "a fourth replica, seven flip-flops" "a group of 4 replicas: ra1 rb1 rc1 rd1" $cases/plain.v $cases/extra.v
expect_failure "a fourth replica, seven flip-flops" "7 flip-flops, where three for each of 2 registers are 6" $cases/plain.v $cases/extra.v
expect_failure "six flip-flops in groups of four and two" "a group of 2 replicas: ra2 rb2" $cases/plain.v $cases/split.v
expect_failure "a voter that reads one replica twice" "no net after the replicas of a2 is their majority" $cases/plain.v $cases/voter_twice.v
expect_failure "an inverter on a replica beside the voter" "spy reads a replica of a2" $cases/plain.v $cases/replica_read.v
expect_failure "logic on a replica beside the voter" "spy reads a replica of a2" $cases/plain.v $cases/logic_read.v
expect_failure "logic on a net inside the voter" "spy reads a replica of a2 or a net of its voter" $cases/plain.v $cases/inner_read.v
expect_failure "two second stages fed by one first stage" "ra1 feeds ra2, rb2, not the D pin" $cases/plain.v $cases/cross.v
expect_failure "a first stage that feeds nothing" "rb1 feeds nothing" $cases/plain.v $cases/cross.v
expect_failure "first stages fed by a NAND, its clone and a NOR" "a group of 1 replicas: rc1" $cases/plain.v $cases/not_clones.v
# The check takes at most 16 cells into a voter's cone, so it refuses 14 inverters after a good vote
expect_failure "a cone of 17 cells" "would hold over 16 cells" $cases/plain.v $cases/inverters_14.v
expect_failure "the plain netlist as the tripled one" "2 flip-flops, where three for each of 2 registers are 6" $cases/plain.v $cases/plain.v
expect_failure "a garbled netlist" "unparsed connection of ra2" $cases/plain.v $cases/garbled.v
expect_failure "a cell of no Liberty file" "cell nokit_dff_1 of rc2 is in no Liberty file given" $cases/plain.v $cases/unknown_cell.v
expect_failure "a missing netlist" "No such file or directory" $cases/plain.v $cases/no_such.v
expect_failure "a plain netlist with no flip-flop" "holds no flip-flop" $cases/no_flop.v $cases/tripled.v

if [ "$failures" -ne 0 ]; then
    echo "test_fifo_tmr: $failures failures"
    exit 1
fi
echo "test_fifo_tmr: pass"
