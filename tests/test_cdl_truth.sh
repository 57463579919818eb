#!/usr/bin/env bash
# Voter schematic truth table
set -euo pipefail

# Run in a folder of its own with the kit's ngspice set-up
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:?PDK_ROOT is not set} OMP_NUM_THREADS=1
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
for cell in livote_maj3_x1 livote_maj3n_x1; do
  test -s "cells/$cell.cdl" || { echo "test_cdl_truth: cells/$cell.cdl is missing"; exit 1; }
  sed 's/^M/X/' "cells/$cell.cdl" > "$run/${cell#livote_}.sp"
done
cp tests/cases/maj3_truth.sp "$run/"

# Simulate every input state and read the error count
echo "test_cdl_truth: both voter schematics at all 8 input states, typical corner"
(cd "$run" && ngspice -b maj3_truth.sp > truth.log 2>&1) || { cat "$run/truth.log"; echo "test_cdl_truth: ngspice failed"; exit 1; }
grep '^A=' "$run/truth.log"
rows=$(grep -c '^A=' "$run/truth.log" || true)
errors=$(sed -n 's/^truth table errors = \([0-9]*\).*/\1/p' "$run/truth.log")
if [ "$rows" != 8 ] || [ -z "$errors" ]; then
  echo "test_cdl_truth: expected 8 rows and an error count, found $rows rows and '${errors}'"
  exit 1
fi
if [ "$errors" != 0 ]; then
  echo "test_cdl_truth: $errors wrong rows"
  exit 1
fi
echo "test_cdl_truth: 8 states passed"
