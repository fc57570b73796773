#!/usr/bin/env bash
# =============================================================================
# run.sh    compile and run the gain decode testbenches
# =============================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
rtl="${RTL:-$root/rtl/gain_decode.sv}"
work="${SIGNOFF_DIR:-$root/build/logic/sim}"
mkdir -p "$work"

# Testbench and the figures it must print
declare -A figures=(
    [gain_decode_tb]="checks failures"
    [gain_decode_reset_tb]="unknown_outputs"
)
tops="${*:-gain_decode_tb gain_decode_reset_tb}"

for top in $tops; do
    [ -n "${figures[$top]:-}" ] || { echo "no testbench $top" >&2; exit 2; }
    rm -f "$work/$top.vvp" "$work/$top.log"

    # Compile, warnings included
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" \
        "$rtl" "$root/tests/logic/$top.sv" >"$work/$top.compile.log" 2>&1 \
        || { cat "$work/$top.compile.log" >&2; exit 1; }
    if grep -qi "warning" "$work/$top.compile.log"; then
        cat "$work/$top.compile.log" >&2
        exit 1
    fi

    # Simulate
    status=0
    vvp -n "$work/$top.vvp" >"$work/$top.log" 2>&1 || status=$?
    grep -vE "^[a-z_]+ = [0-9]+$" "$work/$top.log" >&2 || true
    if [ "$status" -ne 0 ]; then
        echo "$top: vvp exited with $status" >&2
        exit 1
    fi

    # Each figure exactly once, as a whole number
    for figure in ${figures[$top]}; do
        count="$(grep -cE "^$figure = [0-9]+$" "$work/$top.log" || true)"
        if [ "$count" -ne 1 ]; then
            echo "$top: $figure printed $count times" >&2
            exit 1
        fi
        grep -E "^$figure = [0-9]+$" "$work/$top.log"
    done
done
