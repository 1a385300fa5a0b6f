#!/usr/bin/env bash
# Botbuf mode and trim decoder flow
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
cd "$ROOT"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp
export BOTBUF_ROOT="$ROOT"
WORK="$ROOT/build/flow"
CONFIG="$ROOT/flow/botbuf_ctrl/config.mk"
RESULTS="$WORK/results/sky130hd/botbuf_ctrl/base"
REPORTS="$WORK/reports/sky130hd/botbuf_ctrl/base"

# Check the stock flow and its platform
for tool in make yosys openroad python3; do
    if ! command -v "$tool" >/dev/null; then
        echo "flow: $tool is not installed" >&2
        exit 1
    fi
done
if [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -f "$FLOW_HOME/platforms/sky130hd/config.mk" ]; then
    echo "flow: $FLOW_HOME holds no stock flow with the sky130hd platform" >&2
    exit 1
fi

# Run from RTL to a routed layout
rm -rf "$WORK"
mkdir -p "$WORK"
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" "$@"
}
echo "flow: running the stock flow, log in build/flow/flow.log"
start=$(date +%s)
if ! orfs >"$WORK/flow.log" 2>&1; then
    echo "flow: the stock flow stopped, last lines of build/flow/flow.log:" >&2
    tail -n 30 "$WORK/flow.log" >&2
    exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# Time both corners and count violations on the final database
echo "flow: timing the routed layout at the slow and fast corners"
mkdir -p "$WORK/final"
slow_libs=$(orfs -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_libs=$(orfs -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
if [ -z "$slow_libs" ] || [ -z "$fast_libs" ]; then
    echo "flow: the configuration names no slow or fast Liberty" >&2
    exit 1
fi
if ! RESULTS_DIR="$RESULTS" FINAL_DIR="$WORK/final" SDC_PATH="$ROOT/flow/botbuf_ctrl/constraint.sdc" \
        SLOW_LIB_FILES="$slow_libs" FAST_LIB_FILES="$fast_libs" \
        openroad -exit -no_init -threads 1 "$ROOT/flow/botbuf_ctrl/report.tcl" >"$WORK/report.log" 2>&1; then
    echo "flow: the timing script stopped, last lines of build/flow/report.log:" >&2
    tail -n 30 "$WORK/report.log" >&2
    exit 1
fi

# Read the reports
python3 -m botbuf.flow_report "$WORK/final" "$REPORTS/5_route_drc.rpt"
