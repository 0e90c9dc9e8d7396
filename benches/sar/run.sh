#!/usr/bin/env bash
# ============================================================================
# run.sh   Compile and run the SAR controller's Icarus benches
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/sar}
mkdir -p "$out"
cd "$out"

# compile
iverilog -g2012 -s sar_bench -o sar_bench.vvp \
    "$root/benches/sar/sar_bench.sv" "$root/model/rocmac_model.sv" "$root/rtl/sar_ctrl.sv" \
    || { echo "sar_bench does not compile" >&2; exit 1; }
iverilog -g2012 -s sar_reset -o sar_reset.vvp \
    "$root/benches/sar/sar_reset.sv" "$root/rtl/sar_ctrl.sv" \
    || { echo "sar_reset does not compile" >&2; exit 1; }

# simulate
status=0
vvp -n sar_bench.vvp > sar_bench.log 2>&1 || status=1
cat sar_bench.log
vvp -n sar_reset.vvp > sar_reset.log 2>&1 || status=1
cat sar_reset.log
[ "$status" -eq 0 ] || { echo "a simulation failed" >&2; exit 1; }

# Each figure must be printed exactly once.
[ "$(grep -Ec '^failures = [0-9]+$' sar_bench.log)" -eq 1 ] \
    || { echo "sar_bench printed no single failures line" >&2; exit 1; }
[ "$(grep -Ec '^unknown_outputs = [0-9]+$' sar_reset.log)" -eq 1 ] \
    || { echo "sar_reset printed no single unknown_outputs line" >&2; exit 1; }
