#!/bin/sh
# ------------------------------------------------------------------------------
# logic_bench.sh  -  builds and runs the gm_cal bench at the five corners
# ------------------------------------------------------------------------------
# Usage, from the project's root: sh tests/logic_bench.sh [PARAMETER_FOLDER]
# The folder may also come from LOGIC_PARAMS, and defaults to model/params.
set -eu
root=$(pwd)
params=${1:-${LOGIC_PARAMS:-model/params}}
case $params in
    /*) ;;
    *)  params=$root/$params ;;
esac
work=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$work"

missing=0
for corner in tt ss_hot ss_cold ff_cold ff_hot; do
    if [ ! -f "$params/$corner.txt" ]; then
        echo "logic_bench: no $params/$corner.txt"
        missing=1
    fi
done
[ $missing -eq 0 ] || exit 1

iverilog -g2012 -o "$work/logic_bench.vvp" \
    rtl/gm_cal.sv model/gm_replica.sv model/gm_comparator.sv model/gm_sense.sv tests/logic_bench.sv \
    || { echo "logic_bench: iverilog failed"; exit 1; }

status=0
vvp -n "$work/logic_bench.vvp" +params="$params" > "$work/logic_bench.log" 2>&1 || status=$?
cat "$work/logic_bench.log"

# a fatal error fails the run, and so does a missing or misplaced summary
if [ $status -ne 0 ] || grep -Eq '^(FATAL|ERROR|VVP ERROR)|^[^ ]*: error' "$work/logic_bench.log"; then
    echo "logic_bench: simulation failed"
    exit 1
fi
summary=$(grep -c '^failures = ' "$work/logic_bench.log" || true)
last=$(tail -n 1 "$work/logic_bench.log")
if [ "$summary" -ne 1 ] || ! echo "$last" | grep -Eq '^failures = [0-9]+$'; then
    echo "logic_bench: no single closing line failures = N"
    exit 1
fi
