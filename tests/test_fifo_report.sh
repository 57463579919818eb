#!/usr/bin/env bash
# FIFO report tests
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/fifo_report
tmr=tests/cases/fifo_tmr
kit_lib=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
failures=0

# The three variants of the cases; a test replaces one of these arguments through the variables below
regular_report=$cases/report_regular.json
regular_netlist=$tmr/plain.v
kit_tmr_report=$cases/report_kit_tmr.json
kit_tmr_netlist=$tmr/tripled.v
livote_report=$cases/report.json
livote_netlist=$cases/netlist.v
livote_flow=$cases/flow.txt
livote_grt=tests/fixtures/fifo_report/grt.txt

report() {
    python3 flow/fifo_report.py --run "the test run" --out "$out/fifo.md" --liberty "$kit_lib" --liberty lib/typ_1p20V_25C/livote.lib \
      --variant regular "$regular_report" "$regular_netlist" $cases/flow_regular.txt tests/fixtures/fifo_report/grt.txt \
      --variant kit_tmr "$kit_tmr_report" "$kit_tmr_netlist" $cases/flow_kit_tmr.txt tests/fixtures/fifo_report/grt.txt \
      --variant livote "$livote_report" "$livote_netlist" "$livote_flow" "$livote_grt" "$@" > "$out/log.txt" 2>&1
}

# Expected figures, worked out from the Liberty areas: sg13g2_dfrbp_1 is 52.6176 um2, livote_dfr_x1 67.1328 um2
# and livote_tmrdfr_x1 230.429 um2, so the flip-flop areas are 2 x 52.6176 = 105 um2, 6 x 52.6176 = 316 um2 and 67.1328 + 230.429 = 298 um2, and their
# ratios 1.00, 3.00 and 2.83. The kit_tmr case's voter is sg13g2_and2_1, sg13g2_a221oi_1 and sg13g2_inv_1,
# 9.072 + 14.5152 + 5.4432 = 29 um2, so its register area is 345 um2 and 3.28 times regular's. Its two stages
# are two registers in three replicas, and the livote case's livote_tmrdfr_x1 is one. The cell areas 10000,
# 24000 and 24585 um2 give 1.00, 2.40 and 2.46, and the powers 1, 2.5 and 1.9227 mW give 1.00, 2.50 and 1.92.
# The livote case's slacks are the worse of two modes, taken once from each mode.
echo "test_fifo_report: counts, areas, ratios and worst slacks of the cases in $cases"
if report; then
    for line in "| sg13g2_inv_1 | 2 |" "| livote_dfr_x1 | 1 |" "| livote_tmrdfr_x1 | 1 |" "| all | 4 |" \
                "| flip-flops | 2 | 6 | 2 |" "| flip-flop area | 105 um2 | 316 um2 | 298 um2 |" \
                "| registers | 2 | 2 | 2 |" "| registers held in three replicas | 0 | 2 | 1 |" \
                "| voter area outside the cells | 0 um2 | 29 um2 | 0 um2 |" \
                "| register area, flip-flops and voters | 105 um2 | 345 um2 | 298 um2 |" \
                "| register area | 1.00 | 3.28 | 2.83 | | |" "| workload | 37204 ns | 37204 ns | 37204 ns |" \
                "| cell area | 10000 um2 | 24000 um2 | 24585 um2 |" "| cells | 3 | 15 | 3 |" \
                "| cell area | 1.00 | 2.40 | 2.46 | 2.4 | 3.2 |" "| flip-flop area | 1.00 | 3.00 | 2.83 | 3.0 | 3.0 |" \
                "| power on the workload | 1.00 | 2.50 | 1.92 | | |" \
                "| worst setup slack, slow_1p08V_125C | 5.000 ns | 4.500 ns | 3.900 ns |" \
                "| worst hold slack, typ_1p20V_25C | 0.200 ns | 0.150 ns | 0.120 ns |" \
                "| worst setup slack, typ_1p20V_25C | 5.000 ns | 4.500 ns | 5.000 ns |" \
                "| worst hold slack, fast_1p32V_m40C | 0.200 ns | 0.150 ns | 0.100 ns |" \
                "| flow time, the three side by side on 8 cores | 180 s, 6.0 core-min | 200 s, 8.0 core-min | 99 s, 4.0 core-min |" \
                "| sign-off verdict | PARTIAL | PARTIAL | OPEN |" "| utilisation | 56.0% | 56.0% | 55.9% |" \
                "| router violations | 0 |" "verdict was OPEN" "| Metal3 | 12516 | 2197 | 17.55% | 0 |" \
                "| Metal3 | 17.55%, 0 | 17.55%, 0 | 17.55%, 0 |" "Made by the test run."; do
        if grep -qF -- "$line" "$out/fifo.md"; then
            echo "test_fifo_report: ok: $line"
        else
            echo "test_fifo_report: FAIL: no line '$line'"
            failures=$((failures + 1))
        fi
    done
else
    echo "test_fifo_report: FAIL: the good case failed"
    cat "$out/log.txt"
    failures=$((failures + 1))
fi

# Require a failure that names the fault; the variables hold the good case again afterwards
expect_failure() {
    local what=$1 says=$2
    shift 2
    if report "$@"; then
        echo "test_fifo_report: FAIL: $what was accepted"
        failures=$((failures + 1))
    elif grep -q -- "$says" "$out/log.txt"; then
        echo "test_fifo_report: ok: $what fails: $(head -n 1 "$out/log.txt")"
    else
        echo "test_fifo_report: FAIL: $what failed without '$says':"
        cat "$out/log.txt"
        failures=$((failures + 1))
    fi
}

livote_report=$cases/no_such.json expect_failure "a missing report" "No such file"
livote_report=$cases/garbled.json expect_failure "a garbled report" "garbled.json"
livote_report=$cases/report_no_fast.json expect_failure "a corner without setup slack" "no setup slack at fast_1p32V_m40C"
kit_tmr_report=$cases/report_no_clock_power.json expect_failure "a report without a figure" "no figure clock_power_mw"
regular_report=$cases/report_zero_area.json expect_failure "a regular variant of no area" "no area or power"
kit_tmr_netlist=$tmr/voter_twice.v expect_failure "replicas without a majority voter" "no net after the replicas of a2 is their majority"
livote_netlist=$cases/garbled.v expect_failure "a garbled netlist" "unparsed statement"
regular_netlist=$tmr/unknown_cell.v expect_failure "a cell that no Liberty file holds" "nokit_dff_1 is in no Liberty file"
livote_flow=$cases/flow_no_time.txt expect_failure "a flow log without its timing" "no 'flow: fifo_livote:' timing line"
livote_flow=$cases/flow_regular.txt expect_failure "the timing line of another variant" "no 'flow: fifo_livote:' timing line"
livote_grt=$cases/grt_garbled.txt expect_failure "a garbled congestion line" "unparsed congestion line"
livote_grt=$cases/flow.txt expect_failure "a log without congestion" "no final congestion report"
expect_failure "a variant given twice" "variant livote is given twice" --variant livote $cases/report.json $cases/netlist.v $cases/flow.txt tests/fixtures/fifo_report/grt.txt
expect_failure "an unknown variant" "unknown variant nokit" --variant nokit $cases/report.json $cases/netlist.v $cases/flow.txt tests/fixtures/fifo_report/grt.txt
expect_failure "an incomplete variant" "incomplete option" --variant kit_tmr $cases/report.json
if python3 flow/fifo_report.py --run r --out "$out/fifo.md" --liberty "$kit_lib" --liberty lib/typ_1p20V_25C/livote.lib \
     --variant livote $cases/report.json $cases/netlist.v $cases/flow.txt tests/fixtures/fifo_report/grt.txt > "$out/log.txt" 2>&1; then
    echo "test_fifo_report: FAIL: a report without the regular variant was accepted"
    failures=$((failures + 1))
elif grep -q "variant regular is not given" "$out/log.txt"; then
    echo "test_fifo_report: ok: a report without the regular variant fails"
else
    echo "test_fifo_report: FAIL: a report without the regular variant failed for another reason:"
    cat "$out/log.txt"
    failures=$((failures + 1))
fi

if [ "$failures" -ne 0 ]; then
    echo "test_fifo_report: $failures failures"
    exit 1
fi
echo "test_fifo_report: pass"
