#!/usr/bin/env bash
# =============================================================================
# run.sh    stock ORFS flow of the gain decode
# =============================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/logic/flow}}")"

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Yosys's abc hangs under a long TMPDIR, such as a run folder's.
export TMPDIR=/tmp

# Flow
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    SAHTIA_ROOT="$root" NUM_CORES="${NUM_CORES:-2}" finish drc >"$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
}

# Reports the figures come from
results="$work/results/sky130hd/gain_decode/base"
reports="$work/reports/sky130hd/gain_decode/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$reports/6_drc_count.rpt"; do
    [ -s "$file" ] || { echo "flow wrote no $file" >&2; exit 1; }
done
[ -f "$reports/5_route_drc.rpt" ] || { echo "flow wrote no $reports/5_route_drc.rpt" >&2; exit 1; }

# Slack and violations
status=0
RESULTS_DIR="$results" REPORTS_DIR="$reports" SDC="$root/flow/gain_decode.sdc" \
SLOW_LIB="$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib" FAST_LIB="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    openroad -exit -no_init "$root/flow/report.tcl" >"$work/report.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    cat "$work/report.log" >&2
    echo "report.tcl exited with $status" >&2
    exit 1
fi

number='-?[0-9]+(\.[0-9]+)?'
for figure in violations setup_slack_ns hold_slack_ns; do
    count="$(grep -cE "^$figure = $number$" "$work/report.log" || true)"
    [ "$count" -eq 1 ] || { cat "$work/report.log" >&2; echo "$figure printed $count times" >&2; exit 1; }
done
grep -E "^[a-z_]+ = $number$" "$work/report.log"
