#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# decimator.sh             Decimator testbench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-$root/build/decimator}
mkdir -p "$work"

# Case list
# Every file in the case folder is run, so a new case needs no list of its own.
find tests/cases/decimator -name '*.txt' | sort > "$work/cases.lst"
if [ ! -s "$work/cases.lst" ]; then
    echo "no case file in tests/cases/decimator"
    exit 1
fi

# Simulations
# Each run must end in its figure line, because vvp also exits 0 when a
# testbench stops early without $fatal.
run() {
    local name=$1 figure=$2
    shift 2
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$root/rtl/decimator.sv" \
        "$root/benches/decimator/$name.sv" > "$work/$name.compile.log" 2>&1 \
        || { cat "$work/$name.compile.log"; exit 1; }
    vvp -n "$work/$name.vvp" "$@" > "$work/$name.log" 2>&1 || { tail -20 "$work/$name.log"; exit 1; }
    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$work/$name.log" || true)
    if [ "$lines" != 1 ]; then
        tail -20 "$work/$name.log"
        echo "$name printed $lines lines of $figure"
        exit 1
    fi
}

run decimator_tb failures +cases="$work/cases.lst"
run reset_tb unknown_outputs

# Figures
grep -hvE '^(failures|unknown_outputs) = |\$finish' "$work/decimator_tb.log" "$work/reset_tb.log" || true
grep -E '^failures = ' "$work/decimator_tb.log"
grep -E '^unknown_outputs = ' "$work/reset_tb.log"
