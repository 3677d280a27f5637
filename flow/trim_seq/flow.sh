#!/bin/bash
# Runs the stock ORFS flow for trim_seq, routed and reported, in the folder given.
set -euo pipefail

run_dir=$(realpath -m "${1:?usage: flow.sh RUN_DIR}")
root=$(realpath "$(dirname "$0")/../..")
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$run_dir"
mkdir -p "$run_dir"
cp "$root/rtl/trim_seq.sv" "$root"/flow/trim_seq/*.{mk,sdc,tcl} "$run_dir"

# The flow stops at finish, because its lvs target fails as installed
make -C "$FLOW_HOME" DESIGN_CONFIG="$run_dir/config.mk" WORK_HOME="$run_dir" finish \
    > "$run_dir/flow.log" 2>&1 || { tail -n 30 "$run_dir/flow.log" >&2; exit 1; }
