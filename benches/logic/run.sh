#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

# the testbench goes first, so that its timescale is the design's too
iverilog -g2012 -Wall -Wno-timescale -s cp_ctrl_tb -o "$work/cp_ctrl_tb.vvp" \
    "$root/benches/logic/cp_ctrl_tb.sv" "$root/rtl/cp_ctrl.sv" \
    >"$work/iverilog.log" 2>&1 \
    || { cat "$work/iverilog.log" >&2; fail "iverilog failed (log: $work/iverilog.log)"; }

status=0
timeout 900 vvp -n "$work/cp_ctrl_tb.vvp" >"$work/vvp.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$work/vvp.log" >&2
    fail "vvp exited with status $status (log: $work/vvp.log)"
fi

lines=$(grep -cE '^failures = ' "$work/vvp.log" || true)
[ "$lines" -eq 1 ] \
    || fail "expected one 'failures =' line from the testbench, found $lines (log: $work/vvp.log)"
line=$(grep -E '^failures = ' "$work/vvp.log")
[[ $line =~ ^failures\ =\ [0-9]+$ ]] || fail "unreadable line '$line' (log: $work/vvp.log)"

grep -E '^FAIL ' "$work/vvp.log" >&2 || true
echo "$line"
