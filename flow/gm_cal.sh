#!/bin/sh
# ------------------------------------------------------------------------------
# gm_cal.sh  -  gm_cal through ORFS on sky130hd, slack and violations
# ------------------------------------------------------------------------------
set -eu

fail() {
    echo "logic_flow: $*"
    exit 1
}

source_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$source_dir")
run=${SIGNOFF_DIR:-$root/build/flow}

# tools
# The flow's helper scripts run python3 from PATH and import yaml. A project
# venv ahead on PATH lacks it, so every venv folder is dropped from PATH.
path=
old_ifs=$IFS
IFS=:
for entry in $PATH; do
    [ -e "$entry/../pyvenv.cfg" ] || path="${path:+$path:}$entry"
done
IFS=$old_ifs
PATH=$path
unset VIRTUAL_ENV

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
python3 -c 'import yaml' 2> /dev/null || fail "python3 on PATH has no yaml module"

liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
for lib in "$slow_lib" "$fast_lib"; do
    [ -f "$lib" ] || fail "missing $lib"
done

# run folder
mkdir -p "$run"
cd "$run"
rm -rf logs objects reports results flow.log

cores=$(nproc)
[ "$cores" -le 2 ] || cores=2

# Yosys's abc can hang with a long TMPDIR.
export TMPDIR=/tmp

# flow, then its KLayout DRC
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_dir/config.mk" \
        WORK_HOME="$run" NUM_CORES="$cores" "$@" >> flow.log 2>&1
}
first_error() {
    grep -m 1 'ERROR' flow.log | cut -c 1-120 || true
}
orfs finish || fail "ORFS finish failed ($(first_error)), see $run/flow.log"
orfs drc || fail "ORFS drc failed ($(first_error)), see $run/flow.log"

# reports
logs=$run/logs/sky130hd/gm_cal/base
reports=$run/reports/sky130hd/gm_cal/base
results=$run/results/sky130hd/gm_cal/base

for file in "$logs/6_report.json" "$logs/6_report.log" "$logs/5_2_route.json" \
            "$reports/5_route_drc.rpt" "$reports/6_finish.rpt" "$reports/6_drc_count.rpt" \
            "$reports/6_check_setup.rpt" "$results/6_final.sdc"; do
    [ -f "$file" ] || fail "missing report $file"
done
[ -s "$results/6_final.gds" ] || fail "no routed GDS"

# Every endpoint must be constrained, or the slack says nothing.
if grep -q . "$reports/6_check_setup.rpt"; then
    fail "check_setup: $(grep -m 1 'Warning' "$reports/6_check_setup.rpt" || head -1 "$reports/6_check_setup.rpt")"
fi

# The final report must have timed both views with the derate.
grep -qxF "read_liberty -corner slow $slow_lib" "$logs/6_report.log" \
    || fail "final report did not read the slow view"
grep -qxF "read_liberty -corner fast $fast_lib" "$logs/6_report.log" \
    || fail "final report did not read the fast view"
grep -qxF 'set_timing_derate -early 0.9500' "$results/6_final.sdc" \
    || fail "no early derate in the final SDC"
grep -qxF 'set_timing_derate -late 1.0500' "$results/6_final.sdc" \
    || fail "no late derate in the final SDC"

# figures
# The worst slack in the metrics is taken over both corners.
python3 - "$logs/6_report.json" "$logs/5_2_route.json" "$reports/6_drc_count.rpt" <<'EOF'
import json
import math
import sys

def fail(reason):
    print(f"logic_flow: {reason}")
    sys.exit(1)

def metric(path, key, kind):
    try:
        with open(path) as handle:
            value = json.load(handle)[key]
    except (OSError, ValueError, KeyError):
        fail(f"no {key} in {path}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number")
    if not math.isfinite(value) or abs(value) >= 1e30:
        fail(f"{key} in {path} is not finite, so no path was timed")
    if kind is int and value != int(value):
        fail(f"{key} in {path} is not a count")
    return kind(value)

final, route, drc_count = sys.argv[1:]

setup = metric(final, "finish__timing__setup__ws", float)
hold = metric(final, "finish__timing__hold__ws", float)
route_drc = metric(route, "detailedroute__route__drc_errors", int)
antenna = metric(route, "detailedroute__antenna__violating__nets", int)

with open(drc_count) as handle:
    text = handle.read().split()
if len(text) != 1 or not text[0].isdigit():
    fail(f"cannot read the count in {drc_count}")
klayout_drc = int(text[0])

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {route_drc + antenna + klayout_drc}")
EOF
