#!/bin/sh
# ------------------------------------------------------------------------------
# calibration.sh  -  gm.R search and its error at one corner and sample
# ------------------------------------------------------------------------------
set -eu
root=$(pwd)
cd "$SIGNOFF_DIR"

# ngspice reads $ROOT in the benches' .include lines from the environment
export ROOT="$root"

{
    echo "* TOLUMA replica gm.R calibration, $SIGNOFF_CORNER seed $SIGNOFF_SEED"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat "$root/benches/calibration.cir"
    cat "$root/benches/gm_search.inc"
    cat "$root/benches/gmr_measure.inc"
    echo ".end"
} > calibration.sp

ngspice -b calibration.sp > calibration.log 2>&1 || { tail -20 calibration.log; exit 1; }

# every figure must be there, and no simulation may have failed
# gmin stepping that gives way to source stepping is only a warning
if grep -v '^Warning: .*gmin stepping failed' calibration.log | grep -Eq '^(Error|.*[Ff]atal|.*failed)'; then
    grep -E 'Error|[Ff]atal|failed' calibration.log | head -5
    exit 1
fi
for figure in code_a code_b sat gmr_error_pct gmr_untrimmed_pct lna_bias_error_pct; do
    grep -Eq "^$figure = [-+0-9.eE]+$" calibration.log || { echo "calibration: no $figure"; exit 1; }
done
grep -E '^(code_a|code_b|sat|gmr_error_pct|gmr_untrimmed_pct|lna_bias_error_pct) = ' calibration.log
