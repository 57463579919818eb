#!/usr/bin/env bash
# Flip-flop model reset test

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
models=${1:-$root/verilog}
bench=$root/tests/cases/verilog_reset.v
cells="livote_dfr_x1 livote_tmrdfr_x1"
failures=0

fail() {
  echo "test_verilog_reset: FAIL: $*"
  exit 1
}

# Check the tools and files
for tool in iverilog vvp verilator; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -s "$bench" ] || fail "testbench $bench is missing"
files=()
for cell in $cells; do
  [ -s "$models/$cell.v" ] || fail "model $models/$cell.v is missing"
  files+=("$models/$cell.v")
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Q of both cells at each step of the testbench
expected="held 5 ns livote_dfr_x1 Q=0
held 5 ns livote_tmrdfr_x1 Q=0
captured 15 ns livote_dfr_x1 Q=1
captured 15 ns livote_tmrdfr_x1 Q=1
cleared 21 ns livote_dfr_x1 Q=0
cleared 21 ns livote_tmrdfr_x1 Q=0
clocked 26 ns livote_dfr_x1 Q=0
clocked 26 ns livote_tmrdfr_x1 Q=0"

# Compare the step lines of a log with the expected ones; any other line but the simulator's own is an error
judge() {
  local name=$1 log=$2 steps=$work/$1.steps unparsed
  grep -E '^[a-z]+ [0-9]+ ns livote_[a-z0-9_]+ Q=[01xz]$' "$log" >"$steps"
  unparsed=$(grep -v -E '^[a-z]+ [0-9]+ ns livote_[a-z0-9_]+ Q=[01xz]$|^- |: \$finish called at [0-9]+ \(1ps\)$' "$log" | head -n 1)
  [ -z "$unparsed" ] || fail "$name: unparsed output: $unparsed"
  [ -s "$steps" ] || fail "$name: no step lines in $log"
  if diff <(echo "$expected") "$steps" >"$work/$name.diff"; then
    echo "test_verilog_reset: $name: pass"
  else
    echo "test_verilog_reset: $name: fail"
    grep '^[<>]' "$work/$name.diff" | sed 's/^</  expected/; s/^>/  got     /'
    failures=$((failures + 1))
  fi
}

echo "test_verilog_reset: models from $models"

# Run Icarus with SystemVerilog and Verilog-2005 initialisers, with and without specify
for generation in -g2012 -g2005; do
  for timing in "" -gspecify; do
    name="iverilog $generation${timing:+ $timing}"
    echo "test_verilog_reset: $name"
    # shellcheck disable=SC2086
    iverilog $generation $timing -o "$work/bench.vvp" "${files[@]}" "$bench" >"$work/iverilog.log" 2>&1 \
      || { cat "$work/iverilog.log"; fail "$name does not compile the testbench"; }
    vvp -n "$work/bench.vvp" >"$work/vvp.log" 2>&1 || { cat "$work/vvp.log"; fail "$name: vvp failed"; }
    judge "$name" "$work/vvp.log"
  done
done

# Run Verilator with every register starting at 1, where a missed clear is a wrong value rather than x
name="verilator ones"
echo "test_verilog_reset: $name, building"
verilator --binary --timing -Wno-fatal -j 2 --x-initial unique --top-module verilog_reset -Mdir "$work/obj" \
  "${files[@]}" "$bench" >"$work/verilator.log" 2>&1 \
  || { tail -n 20 "$work/verilator.log"; fail "verilator does not build the testbench"; }
"$work/obj/Vverilog_reset" +verilator+rand+reset+1 >"$work/run.log" 2>&1 || { cat "$work/run.log"; fail "$name: the run failed"; }
judge "$name" "$work/run.log"

[ "$failures" -eq 0 ] || fail "$failures of 5 runs disagree"
echo "test_verilog_reset: PASS"
