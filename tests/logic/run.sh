#!/bin/sh
# Build and run the SAR logic testbench, non-zero exit on any failure
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/rtl
mkdir -p "$build"

iverilog -g2012 -s tb_pleta_sar_logic -o "$build/tb_pleta_sar_logic.vvp" \
    "$root/tests/logic/tb_pleta_sar_logic.sv" "$root/rtl/pleta_sar_logic.sv"

log=$build/tb_pleta_sar_logic.log
status=0
vvp -n "$build/tb_pleta_sar_logic.vvp" > "$log" 2>&1 || status=$?
cat "$log"

# vvp can exit 0 after a failed check, so the summary line decides as well
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
if [ "$status" -ne 0 ] || [ -z "$summary" ] || ! echo "$summary" | grep -q ' 0 failed$'; then
    exit 1
fi
