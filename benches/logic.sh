#!/usr/bin/env bash
# Logic bench of the calibration SAR in Icarus; prints the number of failed checks.
set -euo pipefail

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/tb_cal_sar.vvp" rtl/cal_sar.sv benches/tb_cal_sar.sv \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; exit 1; }
vvp -n "$work/tb_cal_sar.vvp" > "$work/sim.log" 2>&1 || { cat "$work/sim.log" >&2; exit 1; }

grep 'LOGIC FAIL' "$work/sim.log" >&2 || true
done_line=$(grep -E '^logic bench done: [0-9]+ failures$' "$work/sim.log") \
    || { echo "logic bench did not finish" >&2; exit 1; }
echo "failures = $(echo "$done_line" | awk '{print $4}')"
