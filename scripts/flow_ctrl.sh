#!/usr/bin/env bash
# ctrl through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow/ctrl}
work=$(mkdir -p "$work" && cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/ctrl/base

say() { echo "flow_ctrl: $*" >&2; }

# Start from the RTL every time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the flow on two cores
# abc hangs when TMPDIR points elsewhere.
say "flow in $work"
if ! TMPDIR=/tmp PROJECT_ROOT=$root make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log" >&2
    say "flow failed, see $work/flow.log"
    exit 1
fi

# Read the detailed-route violations
violations=$(python3 - "$work/logs/ihp-sg13g2/ctrl/base/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { say "no route violation count"; exit 1; }

# Time the routed design at each library corner
# Each corner is a separate run because this OpenSTA reports the worst slack of all corners only.
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    say "timing at $corner"
    cat > "$work/sta_$corner.tcl" <<TCL
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end
TCL
    openroad -exit -no_init "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { say "openroad failed at $corner"; exit 1; }
    for check in max min; do
        value=$(sed -n "s/^worst slack $check \([-0-9.]*\)$/\1/p" "$work/sta_$corner.log")
        [[ -n $value ]] || { say "no $check slack at $corner"; exit 1; }
        slack[${corner}_$check]=$value
    done
done

echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${slack[slow_max]}"
echo "hold_slack_slow_ns = ${slack[slow_min]}"
echo "setup_slack_fast_ns = ${slack[fast_max]}"
echo "hold_slack_fast_ns = ${slack[fast_min]}"
