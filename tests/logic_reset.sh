#!/bin/sh
# ------------------------------------------------------------------------------
# logic_reset.sh  -  builds and runs the gm_cal reset test
# ------------------------------------------------------------------------------
# Usage, from the project's root: sh tests/logic_reset.sh
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"

iverilog -g2012 -o "$work/logic_reset.vvp" rtl/gm_cal.sv tests/logic_reset.sv \
    || { echo "logic_reset: iverilog failed"; exit 1; }

status=0
vvp -n "$work/logic_reset.vvp" > "$work/logic_reset.log" 2>&1 || status=$?
cat "$work/logic_reset.log"

if [ $status -ne 0 ] || grep -Eq '^(FATAL|ERROR|VVP ERROR)' "$work/logic_reset.log"; then
    echo "logic_reset: simulation failed"
    exit 1
fi
summary=$(grep -c '^unknown_outputs = ' "$work/logic_reset.log" || true)
last=$(tail -n 1 "$work/logic_reset.log")
if [ "$summary" -ne 1 ] || ! echo "$last" | grep -Eq '^unknown_outputs = [0-9]+$'; then
    echo "logic_reset: no single closing line unknown_outputs = N"
    exit 1
fi
