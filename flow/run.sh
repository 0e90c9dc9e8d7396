#!/bin/sh
# ============================================================================
# run.sh   Controller logic through the stock OpenROAD flow
# ============================================================================

set -eu

# The design is sar_ctrl unless named, with its settings in flow/DESIGN.mk.
design=${1:-sar_ctrl}
root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/$design.mk
run=${SIGNOFF_DIR:-$root/build/flow/$design}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
[ -f "$config" ] || { echo "flow: no settings for $design in flow/" >&2; exit 1; }

# fresh work folder
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# The flow is started from the work folder, so that any file it leaves in its
# current folder stays out of the shared installation.
cd "$run"
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$run" finish > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "flow: the OpenROAD flow failed, see $run/flow.log" >&2
    exit 1
fi

# figures
base=sky130hd/$design/base
python3 "$root/meas/flow_reports.py" \
    "$run/reports/$base/6_finish_corners.rpt" \
    "$run/logs/$base/5_2_route.json"
