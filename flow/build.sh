#!/usr/bin/env bash
# Botbuf mode and trim decoder layout and netlist
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
cd "$ROOT"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp
export BOTBUF_ROOT="$ROOT"
WORK="${FLOW_WORK:-$ROOT/build/flow}"
CONFIG="$ROOT/flow/botbuf_ctrl/config.mk"
RESULTS="$WORK/results/sky130hd/botbuf_ctrl/base"

# Check the stock flow and its platform
for tool in make yosys openroad python3; do
    if ! command -v "$tool" >/dev/null; then
        echo "build: $tool is not installed" >&2
        exit 1
    fi
done
if [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -f "$FLOW_HOME/platforms/sky130hd/config.mk" ]; then
    echo "build: $FLOW_HOME holds no stock flow with the sky130hd platform" >&2
    exit 1
fi

# Run from RTL to a routed layout
rm -rf "$WORK"
mkdir -p "$WORK"
echo "build: running the stock flow on rtl/botbuf_ctrl.sv, log in ${WORK#$ROOT/}/flow.log"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" >"$WORK/flow.log" 2>&1; then
    echo "build: the stock flow stopped, last lines of ${WORK#$ROOT/}/flow.log:" >&2
    tail -n 30 "$WORK/flow.log" >&2
    exit 1
fi
echo "build: routed in $(( $(date +%s) - start )) s"

# Write the netlist with supply pins from the routed database
echo "build: writing the routed netlist"
if ! RESULTS_DIR="$RESULTS" NETLIST="$WORK/botbuf_ctrl.v" \
        openroad -exit -no_init -threads 1 "$ROOT/flow/botbuf_ctrl/netlist.tcl" >"$WORK/netlist.log" 2>&1; then
    echo "build: the netlist script stopped, last lines of ${WORK#$ROOT/}/netlist.log:" >&2
    tail -n 30 "$WORK/netlist.log" >&2
    exit 1
fi

# Convert it for the rows and LVS, and hand the layout to the level above
python3 scripts/ctrl_spice.py "$WORK/botbuf_ctrl.v" spice/botbuf_ctrl.spice
mkdir -p build/gds
cp "$RESULTS/6_final.gds" build/gds/botbuf_ctrl.gds
echo "build: copied the routed layout to build/gds/botbuf_ctrl.gds"
