#!/usr/bin/env bash
# ============================================================================
# run.sh   Compile and run the sequencer's Icarus benches
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$out"
cd "$out"

# compile
iverilog -g2012 -s seq_bench -o seq_bench.vvp \
    "$root/benches/seq/seq_bench.sv" "$root/model/rocmac_array_model.sv" \
    "$root/model/rocmac_model.sv" "$root/rtl/seq_ctrl.sv" \
    || { echo "seq_bench does not compile" >&2; exit 1; }
iverilog -g2012 -s seq_reset -o seq_reset.vvp \
    "$root/benches/seq/seq_reset.sv" "$root/rtl/seq_ctrl.sv" \
    || { echo "seq_reset does not compile" >&2; exit 1; }

# simulate
status=0
vvp -n seq_bench.vvp > seq_bench.log 2>&1 || status=1
cat seq_bench.log
vvp -n seq_reset.vvp > seq_reset.log 2>&1 || status=1
cat seq_reset.log
[ "$status" -eq 0 ] || { echo "a simulation failed" >&2; exit 1; }

# Each figure must be printed exactly once.
[ "$(grep -Ec '^failures = [0-9]+$' seq_bench.log)" -eq 1 ] \
    || { echo "seq_bench printed no single failures line" >&2; exit 1; }
[ "$(grep -Ec '^unknown_outputs = [0-9]+$' seq_reset.log)" -eq 1 ] \
    || { echo "seq_reset printed no single unknown_outputs line" >&2; exit 1; }
