#!/usr/bin/env bash
# Kit template script test

set -u
PYTHON_EXE=${PYTHON_EXE:-python3}
script=klayout/measure_template.py
fixture=tests/fixtures/kit_template.txt
passed=0

fail() {
    echo "test_measure_template: FAIL: $*"
    exit 1
}

# Check the working directory
[ -f "$script" ] && [ -f "$fixture" ] || fail "run from the repository root"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Expect a non-zero exit with an error message
expect_error() {
    local name=$1
    shift
    if "$PYTHON_EXE" "$script" "$@" >"$work/$name.out" 2>"$work/$name.err"; then
        fail "$name: the script exited 0"
    fi
    grep -q "measure_template: error:" "$work/$name.err" || fail "$name: no error message, stderr was: $(cat "$work/$name.err")"
    echo "  $(grep "measure_template: error:" "$work/$name.err")"
    passed=$((passed + 1))
}

# Compare the kit measurement with the fixture
echo "kit GDS: output equals $fixture"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
"$PYTHON_EXE" "$script" >"$work/kit_template.txt" 2>"$work/kit.err" || fail "kit GDS: $(cat "$work/kit.err")"
# Skip the command line, which records that the fixture was written with --out
if ! diff <(grep -v '^# Command:' "$fixture") <(grep -v '^# Command:' "$work/kit_template.txt"); then
    fail "kit GDS: output differs from $fixture"
fi
grep -qx '# Command: $PYTHON_EXE klayout/measure_template.py' "$work/kit_template.txt" || fail "kit GDS: unexpected command line"
passed=$((passed + 1))

# Refuse a missing file
echo "missing GDS: --gds on an absent file fails"
expect_error missing --gds "$work/absent.gds"

# Refuse a file of text bytes
echo "garbled GDS: a text file passed as GDS fails"
echo "this is not a GDS stream" >"$work/text.gds"
expect_error text --gds "$work/text.gds"

# Refuse a valid GDS without the reference cells
echo "foreign GDS: a GDS lacking the reference cells fails"
"$PYTHON_EXE" - "$work/foreign.gds" <<'EOF' || fail "foreign GDS: cannot write the input"
import sys
import klayout.db as db

layout = db.Layout()
cell = layout.create_cell("sg13g2_other_1")
cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 480, 3780))
layout.write(sys.argv[1])
EOF
expect_error foreign --gds "$work/foreign.gds"
grep -q "cells: not found" "$work/foreign.err" || fail "foreign GDS: error does not name the missing cells"

# Refuse to guess the kit without PDK_ROOT
echo "no PDK_ROOT: running without --gds and PDK_ROOT fails"
PDK_ROOT= expect_error no_pdk

echo "test_measure_template: $passed passed"
