#!/bin/sh
# ============================================================================
# run.sh   SAR controller through the stock OpenROAD flow
# ============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# fresh work folder
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# The flow is started from the work folder, so that any file it leaves in its
# current folder stays out of the shared installation.
cd "$run"
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" finish > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "flow: the OpenROAD flow failed, see $run/flow.log" >&2
    exit 1
fi

# figures
base=sky130hd/sar_ctrl/base
python3 "$root/meas/flow_reports.py" \
    "$run/reports/$base/6_finish_corners.rpt" \
    "$run/logs/$base/5_2_route.json"
