#!/usr/bin/env bash
# Review cases on composed structures
set -euo pipefail
shopt -s inherit_errexit

cd "$(dirname "$0")/.."
cases=tests/cases/review
extracted=build/extracted
decks="case1_strike case1_replica_only case1_q_only case2_selfvoter case2_tmr case2_enable_hold
  case3_tmr_setup case4_miswired case4_correct"

fail() { echo "review_cases: $*" >&2; exit 1; }

# Check the inputs
command -v ngspice > /dev/null || fail "ngspice is not on the PATH"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
export PDK=ihp-sg13g2 PDK_ROOT OMP_NUM_THREADS=1
kit=$PDK_ROOT/$PDK/libs.tech/ngspice
for file in "$kit/.spiceinit" "$kit/models/cornerMOSlv.lib" "$kit/osdi/psp103.osdi"; do
  test -s "$file" || fail "$file is missing; the ihp-sg13g2 kit is not set up under $PDK_ROOT"
done
for cell in livote_dfr_x1 livote_maj3_x1; do
  test -s "$extracted/$cell.spice" || fail "$extracted/$cell.spice is missing; run signoff extract for $cell"
done
grep -q '^\.subckt livote_dfr_x1 Q CLK D RESET_B VDD VSS$' "$extracted/livote_dfr_x1.spice" \
  || fail "livote_dfr_x1 ports are not Q CLK D RESET_B VDD VSS"
grep -q '^\.subckt livote_maj3_x1 Y A B C VDD VSS$' "$extracted/livote_maj3_x1.spice" \
  || fail "livote_maj3_x1 ports are not Y A B C VDD VSS"
for deck in $decks; do
  test -s "$cases/$deck.sp" || fail "$cases/$deck.sp is missing"
done

# Copy decks, netlists and the kit's set-up into the run folder
run=${1:-$(mktemp -d)}
mkdir -p "$run"
cp "$kit/.spiceinit" "$run/"
cp "$extracted/livote_dfr_x1.spice" "$extracted/livote_maj3_x1.spice" "$run/"
for deck in $decks; do
  cp "$cases/$deck.sp" "$run/"
  rm -f "$run/$deck.log" "$run/$deck.cpu" "$run/$deck.rc"
done
echo "review_cases: $(ngspice -v | grep -o 'ngspice-[0-9]*' | head -n 1), PDK=$PDK, run folder $run"

# Run the decks two at a time
run_deck() {
  local deck=$1 status=0
  TIMEFORMAT='%3U %3S'
  { time ngspice -b "$deck.sp" > "$deck.log" 2>&1; } 2> "$deck.cpu" || status=$?
  echo "$status" > "$deck.rc"
}
cd "$run"
running=0
for deck in $decks; do
  if [ "$running" -ge 2 ]; then
    wait -n || true
    running=$((running - 1))
  fi
  echo "review_cases: running $deck"
  run_deck "$deck" &
  running=$((running + 1))
done
wait

# Refuse failed runs, error lines and incomplete transients
runs=0
cpu=0
for deck in $decks; do
  test "$(cat "$deck.rc" 2>/dev/null)" = 0 || fail "ngspice failed on $deck (see $run/$deck.log)"
  if grep -Ei 'error|too small|abort|fatal|no such variable|invalid|failed' "$deck.log" | grep -v '^result:'; then
    fail "ngspice reported the lines above in $deck (see $run/$deck.log)"
  fi
  count=$(sed -n 's/^result: runs = \([0-9]*\)$/\1/p' "$deck.log")
  test -n "$count" || fail "$deck printed no run count"
  finished=$(grep -c 'No. of Data Rows' "$deck.log" || true)
  test "$count" = "$finished" || fail "$deck counts $count runs, but $finished transients finished"
  runs=$((runs + count))
  seconds=$(awk 'NF == 2 { print $1 + $2 }' "$deck.cpu")
  test -n "$seconds" || fail "no CPU time for $deck"
  cpu=$(awk -v a="$cpu" -v b="$seconds" 'BEGIN { print a + b }')
done

# Read one result, refusing a missing or non-numeric value
value() {
  local found
  found=$(grep -F "result: $2 = " "$1.log" | sed 's/^.* = //' | head -n 1) || true
  [[ $found =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "$1 gave no number for '$2'"
  echo "$found"
}
volts() {
  local found
  found=$(value "$1" "$2") || exit 1
  awk -v v="$found" 'BEGIN { if (v > -0.0005 && v < 0.0005) v = 0; printf "%.3f", v }'
}
picoseconds() {
  local found
  found=$(value "$1" "$2") || exit 1
  awk -v v="$found" 'BEGIN { printf "%.1f", v * 1e12 }'
}
high() { awk -v v="$1" 'BEGIN { exit !(v > 0.6) }'; }

# Judge case 1, replica A and Q hit together while the cell holds 0
for charge in 120f 60f; do
  q=$(volts case1_strike "$charge q_hold")
  qa=$(volts case1_strike "$charge qa_hold")
  qb=$(volts case1_strike "$charge qb_hold")
  qc=$(volts case1_strike "$charge qc_hold")
  va=$(volts case1_strike "$charge va_hold")
  vb=$(volts case1_strike "$charge vb_hold")
  vc=$(volts case1_strike "$charge vc_hold")
  next=$(volts case1_strike "$charge q_next")
  follow=$(picoseconds case1_strike "$charge voter_follow")
  width=$(picoseconds case1_q_only "$charge q_width")
  q_alone=$(volts case1_q_only "$charge q_hold")
  qa_alone=$(volts case1_q_only "$charge qa_hold")
  qb_alone=$(volts case1_q_only "$charge qb_hold")
  qc_alone=$(volts case1_q_only "$charge qc_hold")
  next_alone=$(volts case1_q_only "$charge q_next")
  if high "$q"; then kept="Q stays at 1"; else kept="Q returns to 0"; fi
  echo "case 1, replica A 60 fC and Q ${charge%f} fC: at 4.9 ns Q=$q QA=$qa QB=$qb QC=$qc VA=$va VB=$vb VC=$vc, VA and VC follow Q after $follow ps, Q=$next after the next edge, $kept"
  if high "$q_alone"; then alone="Q stays at 1"; else alone="Q returns to 0"; fi
  echo "control 1, Q ${charge%f} fC alone: Q above VDD/2 for $width ps, at 4.9 ns Q=$q_alone QA=$qa_alone QB=$qb_alone QC=$qc_alone, Q=$next_alone after the next edge, $alone"
  if [ "$charge" = 120f ]; then
    strike_q=$q
    alone_q=$q_alone
  fi
done
q=$(volts case1_replica_only q_hold)
q_max=$(volts case1_replica_only q_max)
qa=$(volts case1_replica_only qa_hold)
qb=$(volts case1_replica_only qb_hold)
qc=$(volts case1_replica_only qc_hold)
if high "$q"; then alone="Q stays at 1"; else alone="Q returns to 0"; fi
echo "control 1, replica A 60 fC alone: Q at most $q_max V, at 4.9 ns Q=$q QA=$qa QB=$qb QC=$qc, $alone"
if high "$strike_q" && ! high "$alone_q" && ! high "$q"; then
  verdict1="holds"
elif ! high "$strike_q" && ! high "$alone_q" && ! high "$q"; then
  verdict1="does not hold"
else
  verdict1="not shown, a control keeps Q at 1"
fi
echo "case 1: $verdict1"

# Judge case 2, replica A upset after an edge that writes 1
for structure in selfvoter tmr; do
  deck=case2_$structure
  kept_offsets=""
  qb_delay=$(picoseconds "$deck" "nohit qb_delay")
  q_delay=$(picoseconds "$deck" "nohit q_delay")
  echo "control 2, $structure without a hit: QB switches $qb_delay ps and Q $q_delay ps after the edge"
  for offset in 0 100p 200p 300p 400p 500p 600p; do
    q=$(volts "$deck" "offset $offset q_before")
    qa=$(volts "$deck" "offset $offset qa_before")
    qb=$(volts "$deck" "offset $offset qb_before")
    qc=$(volts "$deck" "offset $offset qc_before")
    after=$(volts "$deck" "offset $offset q_after")
    if high "$qa"; then
      state="replica A not upset"
    elif high "$q"; then
      state="Q switched"
    else
      state="Q kept the old value"
      kept_offsets="$kept_offsets ${offset%p}"
    fi
    echo "case 2, $structure, hit ${offset%p} ps after the edge: before the next edge Q=$q QA=$qa QB=$qb QC=$qc, Q=$after after it, $state"
  done
  if [ "$structure" = selfvoter ]; then selfvoter_kept=$kept_offsets; else tmr_kept=$kept_offsets; fi
done
lost=1
for judge in 8.9n 12.9n 16.9n 18.9n; do
  levels=""
  for signal in q qa qb qc; do
    level=$(volts case2_enable_hold "hit 0 at $judge $signal")
    levels="$levels ${signal^^}=$level"
    high "$level" || { enable_control_bad=1; }
  done
  echo "control 2, enable hold paths without a hit, at ${judge%n} ns:$levels"
done
for judge in 8.9n 12.9n 16.9n 18.9n; do
  levels=""
  for signal in q qa qb qc; do
    level=$(volts case2_enable_hold "hit 1 at $judge $signal")
    levels="$levels ${signal^^}=$level"
    if [ "$judge" = 16.9n ] || [ "$judge" = 18.9n ]; then
      ! high "$level" || lost=0
    fi
  done
  echo "case 2, enable hold paths, hit 100 ps after the edge, at ${judge%n} ns:$levels"
done
if [ "$lost" = 1 ]; then enable_state="the write is lost for good"; else enable_state="the write is not lost"; fi
echo "case 2, Q keeps the old value for hits at (ps):${selfvoter_kept:- none} on the self-voter,${tmr_kept:- none} on plain TMR, and $enable_state with the enable hold paths"
if [ -n "${enable_control_bad:-}" ]; then
  verdict2="not shown, the enable model without a hit does not hold 1"
elif [ -n "$selfvoter_kept" ] && [ -z "$tmr_kept" ] && [ "$lost" = 1 ]; then
  verdict2="holds"
elif [ -z "$selfvoter_kept" ]; then
  verdict2="does not hold"
else
  verdict2="holds in part"
fi
echo "case 2: $verdict2"

# Judge case 3, a setup point with replica C slowed, on plain TMR
test "$(value case3_tmr_setup "bisection failed")" = 0 || fail "case3_tmr_setup did not bracket a threshold"
threshold_a=$(picoseconds case3_tmr_setup "qa threshold")
threshold_c=$(picoseconds case3_tmr_setup "qc threshold")
echo "case 3, setup thresholds: A $threshold_a ps, C with the routing RC $threshold_c ps"
for point in judged shorter; do
  q=$(volts case3_tmr_setup "$point q")
  qa=$(volts case3_tmr_setup "$point qa")
  qb=$(volts case3_tmr_setup "$point qb")
  qc=$(volts case3_tmr_setup "$point qc")
  wrong=0
  for level in $qa $qb $qc; do
    ! high "$level" || wrong=$((wrong + 1))
  done
  if high "$q"; then q_state="Q wrong"; else q_state="Q right"; fi
  offset=$(picoseconds case3_tmr_setup "$point offset")
  echo "case 3, D $offset ps ahead of CLK: Q=$q QA=$qa QB=$qb QC=$qc, $q_state, replicas wrong: $wrong"
  if [ "$point" = judged ]; then judged_q=$q judged_wrong=$wrong; else shorter_q=$q; fi
done
if ! high "$judged_q" && [ "$judged_wrong" -ge 1 ] && high "$shorter_q"; then
  verdict3="holds"
else
  verdict3="does not hold"
fi
echo "case 3: $verdict3"

# Judge case 4, a double upset of A and C while the cell holds 1
for wiring in miswired correct; do
  deck=case4_$wiring
  q_min=$(volts "$deck" q_min)
  levels=""
  for signal in q qa qb qc va vb vc; do
    level=$(volts "$deck" "$signal")
    levels="$levels ${signal^^}=$level"
  done
  next=$(volts "$deck" q_next)
  if high "$q_min"; then state="Q stays at 1"; else state="Q falls"; fi
  echo "case 4, $wiring: Q at least $q_min V until 1 ns after the next edge, at 4.9 ns$levels, Q=$next after the next edge, $state"
  if [ "$wiring" = miswired ]; then miswired_min=$q_min; else correct_min=$q_min; fi
done
if ! high "$miswired_min" && high "$correct_min"; then
  verdict4="holds"
else
  verdict4="does not hold"
fi
echo "case 4: $verdict4"

echo "review_cases: $runs transients, $(awk -v c="$cpu" 'BEGIN { printf "%.1f", c }') s CPU in ngspice"
