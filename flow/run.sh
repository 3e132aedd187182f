#!/usr/bin/env bash
# Calibration logic through the kit's stock OpenROAD flow; prints slack and routing figures.
set -euo pipefail

root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
cd "$work"

export GWAPS_ROOT="$root"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 \
    > flow.log 2>&1 || { tail -40 flow.log >&2; exit 1; }

base=$(find results -path '*cal_sar*' -name 6_final.odb | head -n 1)
[ -n "$base" ] || { echo "no final database" >&2; exit 1; }
results=$(dirname "$base")
logs=${results/results/logs}

export GWAPS_ODB="$base" GWAPS_SDC="$results/6_final.sdc" GWAPS_SPEF="$results/6_final.spef"
kit_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# each corner alone, slow cold and fast hot
# Both corners print under the rows' names, and signoff judges the worse.
for corner in ss_n40C_1v60 ff_100C_1v95; do
    GWAPS_LIB="$kit_lib/sky130_fd_sc_hd__$corner.lib" \
        openroad -exit -no_init "$root/flow/slack.tcl" > "slack_$corner.log" 2>&1 \
        || { cat "slack_$corner.log" >&2; exit 1; }
    corner_setup=$(grep -E '^setup_slack_ns = ' "slack_$corner.log" | awk '{print $3}')
    corner_hold=$(grep -E '^hold_slack_ns = ' "slack_$corner.log" | awk '{print $3}')
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || { echo "no slack at $corner" >&2; exit 1; }
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns" >&2
    echo "setup_slack_ns = $corner_setup"
    echo "hold_slack_ns = $corner_hold"
done

route_log="$logs/5_2_route.log"
[ -f "$route_log" ] || { echo "no routing log" >&2; exit 1; }
violations=$(grep -oE 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | awk '{print $5}')
[ -n "$violations" ] || { echo "routing log gives no violation count" >&2; exit 1; }
echo "route_violations = $violations"
