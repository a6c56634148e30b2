#!/usr/bin/env bash
# grus_wake_ctrl through the stock OpenROAD flow on sky130hd, timed one corner at a time
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
test -f "$FLOW_HOME/Makefile" || fail "no Makefile in $FLOW_HOME"

run_dir=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$run_dir/orfs
rm -rf "$work"
mkdir -p "$work"

# Flow
# ORFS writes under WORK_HOME and the folder it is started in, and Qt behind
# its report images writes under XDG_RUNTIME_DIR. All three are kept in the
# run folder so that nothing lands in FLOW_HOME or /tmp.
flow_log=$run_dir/orfs.log
export XDG_RUNTIME_DIR=$run_dir/runtime
mkdir -p -m 700 "$XDG_RUNTIME_DIR"
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2) \
        >"$flow_log" 2>&1; then
    tail -n 30 "$flow_log" >&2
    fail "ORFS failed, see $flow_log"
fi

design=grus_wake_ctrl
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
odb=$results/6_final.odb
test -s "$odb" || fail "no routed database $odb"

# Router violations
violations=$(bash flow/route_violations.sh "$reports/5_route_drc.rpt" "$logs/5_2_route.log") \
    || fail "cannot read the detailed route report"

# Sign-off timing, one corner a session
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=$PDK_ROOT/sky130A/libs.tech/openlane
declare -A lib=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
declare -A rc=([slow]=max [fast]=min)
declare -A setup hold
for corner in slow fast; do
    sta_log=$run_dir/sta_$corner.log
    if ! FLOW_ODB=$odb FLOW_SDC=$root/flow/$design.sdc \
            FLOW_LIB=$lib_dir/sky130_fd_sc_hd__${lib[$corner]}.lib \
            FLOW_RCX=$rcx_dir/rules.openrcx.sky130A.${rc[$corner]}.calibre \
            FLOW_SPEF=$run_dir/${design}_$corner.spef \
            openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$sta_log" 2>&1; then
        tail -n 20 "$sta_log" >&2
        fail "timing at the $corner corner failed, see $sta_log"
    fi
    number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
    setup[$corner]=$(awk '$1 == "FLOW_SLACK" && $2 == "setup" {print $3}' "$sta_log")
    hold[$corner]=$(awk '$1 == "FLOW_SLACK" && $2 == "hold" {print $3}' "$sta_log")
    [[ "${setup[$corner]}" =~ $number ]] || fail "no setup slack in $sta_log"
    [[ "${hold[$corner]}" =~ $number ]] || fail "no hold slack in $sta_log"
done

echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
