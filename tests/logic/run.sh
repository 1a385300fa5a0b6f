#!/usr/bin/env bash
# Mode and trim decoder logic bench
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
cd "$ROOT"
OUT="${SIGNOFF_DIR:-$ROOT/build/logic}"

# Check the simulator
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "logic: $tool is not installed" >&2
        exit 1
    fi
done

# Compile the decoder with its testbench
mkdir -p "$OUT"
echo "logic: compiling rtl/botbuf_ctrl.sv with tests/logic/botbuf_ctrl_tb.sv"
iverilog -g2012 -Wall -Wno-timescale -o "$OUT/botbuf_ctrl_tb.vvp" rtl/botbuf_ctrl.sv tests/logic/botbuf_ctrl_tb.sv

# Run it and keep the log
echo "logic: running the testbench"
vvp -n "$OUT/botbuf_ctrl_tb.vvp" | tee "$OUT/logic.log"

# Fail a run that ended without its count
if ! grep -Eq '^failures = [0-9]+$' "$OUT/logic.log"; then
    echo "logic: the testbench printed no failure count" >&2
    exit 1
fi
