#!/usr/bin/env bash
# =============================================================================
# run.sh    edern_ctrl through the stock OpenROAD flow
# =============================================================================

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_minutes=${FLOW_MINUTES:-15}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Work folder
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR/orfs
else
    work=$root/build/flow/run
fi
rm -rf "$work"
mkdir -p "$work" || fail "cannot create $work"

# Tools
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDKs}"
for tool in make openroad yosys python3 timeout; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
for lib in "$SLOW_LIB_FILES" "$FAST_LIB_FILES"; do
    [[ -f "$lib" ]] || fail "missing Liberty $lib"
done

# Stock flow
# yosys-abc keeps its scratch files under TMPDIR.
export TMPDIR=/tmp
timeout --kill-after=30 "${flow_minutes}m" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    >"$work/flow.log" 2>&1
status=$?
if (( status == 124 || status == 137 )); then
    fail "the flow took longer than $flow_minutes minutes, see $work/flow.log"
elif (( status != 0 )); then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped with status $status, see $work/flow.log"
fi

# Final timing
results=$work/results/sky130hd/edern_ctrl/base
logs=$work/logs/sky130hd/edern_ctrl/base
FLOW_RESULTS=$results FLOW_SDC=$root/flow/edern_ctrl.sdc \
    timeout --kill-after=30 3m \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/final_timing.tcl" \
    >"$work/final_timing.log" 2>&1
status=$?
if (( status != 0 )); then
    tail -n 30 "$work/final_timing.log" >&2
    fail "final timing stopped with status $status, see $work/final_timing.log"
fi

# Figures
cd "$root" || fail "cannot enter $root"
python3 -m edern.flow_figures --timing "$work/final_timing.log" --route "$logs/5_2_route.json" \
    --netlist "$results/6_final.v"
