#!/usr/bin/env bash
# Botbuf mode and trim decoder timing and violations
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
cd "$ROOT"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export BOTBUF_ROOT="$ROOT"
WORK="$ROOT/build/flow"
CONFIG="$ROOT/flow/botbuf_ctrl/config.mk"
RESULTS="$WORK/results/sky130hd/botbuf_ctrl/base"
REPORTS="$WORK/reports/sky130hd/botbuf_ctrl/base"
FINAL="${SIGNOFF_DIR:-$WORK}/final"

# Check that make mode has routed the present RTL and flow
for tool in make openroad python3; do
    if ! command -v "$tool" >/dev/null; then
        echo "flow: $tool is not installed" >&2
        exit 1
    fi
done
if [ ! -f "$RESULTS/6_final.odb" ] || [ ! -f "$RESULTS/6_final.spef" ]; then
    echo "flow: build/flow holds no routed database, run make mode first" >&2
    exit 1
fi
if ! make -s -q build/flow/mode.done; then
    echo "flow: the routed database in build/flow is older than the RTL or the flow, run make mode" >&2
    exit 1
fi

# Time both corners and count violations on the final database
echo "flow: timing the routed layout at the slow and fast corners"
mkdir -p "$FINAL"
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" "$@"
}
slow_libs=$(orfs -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_libs=$(orfs -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
if [ -z "$slow_libs" ] || [ -z "$fast_libs" ]; then
    echo "flow: the configuration names no slow or fast Liberty" >&2
    exit 1
fi
rm -f "$FINAL"/setup_*.rpt "$FINAL"/hold_*.rpt "$FINAL/violations.rpt"
if ! RESULTS_DIR="$RESULTS" FINAL_DIR="$FINAL" SDC_PATH="$ROOT/flow/botbuf_ctrl/constraint.sdc" \
        SLOW_LIB_FILES="$slow_libs" FAST_LIB_FILES="$fast_libs" \
        openroad -exit -no_init -threads 1 "$ROOT/flow/botbuf_ctrl/report.tcl" >"$FINAL/report.log" 2>&1; then
    echo "flow: the timing script stopped, last lines of $FINAL/report.log:" >&2
    tail -n 30 "$FINAL/report.log" >&2
    exit 1
fi

# Read the reports
python3 -m botbuf.flow_report "$FINAL" "$REPORTS/5_route_drc.rpt"
