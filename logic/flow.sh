#!/usr/bin/env bash
# =============================================================================
# flow.sh    trim register through the stock flow
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work=$PWD/build/flow
results=$work/results/sky130hd/spuribias_trim/base
reports=$work/reports/sky130hd/spuribias_trim/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export NUM_CORES=2

fail() {
    tail -n 30 "$1" >&2
    echo "flow.sh: $2, see $1" >&2
    exit 1
}

# ---- stock flow -------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work/report"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/logic/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the stock flow failed"

# ---- reports, one Liberty a session -----------------------------------------
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
    name=${corner%%:*}
    LOGIC_CORNER=$name \
    LOGIC_LIB=$cells/sky130_fd_sc_hd__${corner#*:}.lib \
    LOGIC_RESULTS=$results \
    LOGIC_SDC=$PWD/logic/spuribias_trim.sdc \
        openroad -exit -no_init -threads "$NUM_CORES" logic/report.tcl \
        > "$work/report/$name.rpt" 2>&1 || fail "$work/report/$name.rpt" "the $name report failed"
done

# ---- figures ----------------------------------------------------------------
python3 -m measure.flow "$work/report" "$reports/5_route_drc.rpt"
