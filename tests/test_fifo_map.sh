#!/usr/bin/env bash
# Register map tests of the FIFO synthesis
set -u
cd "$(dirname "$0")/.."
kit_lib=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Run the synthesis on one map, with the structure files that a second argument names, and keep its output
synthesise() {
    FIFO_MAP=$1 FIFO_NETLIST=$work/synth.v FIFO_WORK=$work KIT_LIB=$kit_lib LIVOTE_LIB=lib/typ_1p20V_25C/livote.lib \
    FIFO_SOURCES="rtl/fifo_sync.v rtl/fifo.v" FIFO_STRUCTURES="${2-}" \
    yosys -q -c flow/fifo/synth.tcl > "$work/out.txt" 2>&1
}

# Require a failure whose message names the wrong entry
expect_refusal() {
    local map=$1 name=$2
    if synthesise "$map" "${3-}"; then
        echo "test_fifo_map: FAIL: $map was accepted"
        failures=$((failures + 1))
    elif grep -q "synth: error: .*$name" "$work/out.txt"; then
        echo "test_fifo_map: ok: $map refused: $(grep 'synth: error' "$work/out.txt")"
    else
        echo "test_fifo_map: FAIL: $map failed without naming $name:"
        tail -n 3 "$work/out.txt"
        failures=$((failures + 1))
    fi
}

echo "test_fifo_map: the livote map places every listed cell"
if synthesise flow/fifo/livote.map; then
    for cell in livote_tmrdfr_x1 livote_dfr_x1 livote_maj3_x1 livote_maj3n_x1; do
        count=$(grep -c "^ *$cell " "$work/synth.v")
        echo "test_fifo_map: $cell: $count instances"
        if [ "$count" -eq 0 ]; then failures=$((failures + 1)); fi
    done
else
    echo "test_fifo_map: FAIL: the livote map was refused"
    cat "$work/out.txt"
    failures=$((failures + 1))
fi

# Count the instances of each cell that the map must place, as "cell count" pairs
expect_counts() {
    local map=$1 structures=$2
    shift 2
    if ! synthesise "$map" "$structures"; then
        echo "test_fifo_map: FAIL: $map was refused"
        cat "$work/out.txt"
        failures=$((failures + 1))
        return
    fi
    while [ $# -gt 0 ]; do
        local count
        count=$(grep -c "^ *$1 " "$work/synth.v")
        if [ "$count" -eq "$2" ]; then
            echo "test_fifo_map: ok: $map: $count instances of $1"
        else
            echo "test_fifo_map: FAIL: $map: $count instances of $1, where $2 are wanted"
            failures=$((failures + 1))
        fi
        shift 2
    done
}

# 168 registers after synthesis; kit_tmr votes the 148 outside the synchronisers one by one and each of the
# two five-bit synchronisers once per bit, 158 voters
echo "test_fifo_map: the regular map puts every register on sg13g2_dfrbp_1, and kit_tmr triples each"
expect_counts flow/fifo/regular.map "" sg13g2_dfrbp_1 168
expect_counts flow/fifo/kit_tmr.map flow/fifo/kit_tmr.v sg13g2_dfrbp_1 504 sg13g2_a221oi_1 158

expect_refusal tests/cases/fifo_map_unknown_register.map wpointer
expect_refusal tests/cases/fifo_map_unknown_cell.map livote_nope_x1
expect_refusal tests/cases/fifo_map_unknown_sync.map u_sync_x2y
expect_refusal tests/cases/no_such_file.map no_such_file
expect_refusal tests/cases/fifo_map_not_flop.map sg13g2_dlhq_1
expect_refusal tests/cases/fifo_map_unknown_voter.map nokit_maj3 flow/fifo/kit_tmr.v
expect_refusal tests/cases/fifo_map_twice.map "register wptr is mapped twice" flow/fifo/kit_tmr.v
expect_refusal tests/cases/fifo_map_sync_twice.map "synchroniser u_sync_w2r is mapped twice" flow/fifo/kit_tmr.v

if [ "$failures" -ne 0 ]; then
    echo "test_fifo_map: $failures failures"
    exit 1
fi
echo "test_fifo_map: pass"
