#!/usr/bin/env bash
# Stock OpenROAD flow of dapcdc_seq on ihp-sg13g2 and its figures
# usage: flow/run.sh RUN_DIR
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
case "$run/" in
    "$root/flow/"* | "$root/rtl/"*)
        echo "run folder inside the sources: $run" >&2
        exit 2
        ;;
esac

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
export NUM_CORES=2
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$run/results/ihp-sg13g2/dapcdc_seq/base
logs=$run/logs/ihp-sg13g2/dapcdc_seq/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# RTL to routed layout
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" NUM_CORES=$NUM_CORES finish) > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    fail "the flow failed (log in $run/flow.log)"
fi

# Figures of the routed netlist, one corner a session
cat > "$run/figures.tcl" <<'EOF'
read_liberty $::env(FIGURE_LIBERTY)
read_db $::env(FIGURE_RESULTS)/6_final.odb
read_sdc $::env(FIGURE_SDC)
read_spef $::env(FIGURE_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name cannot be read: $value"
    }
    puts [format "figure %s = %.4f" $name $value]
}

if {$::env(FIGURE_KIND) eq "slack"} {
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    figure setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
    figure hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]
    report_checks -path_delay max -fields {slew cap}
    report_checks -path_delay min -fields {slew cap}
} else {
    # No simulation stands behind the activity. Every data input toggles in
    # 0.1 of the clocks (OpenSTA's default) and the activity propagates through
    # the logic, while PD and RST_N stay released.
    set_power_activity -input -activity 0.1 -duty 0.5
    set_power_activity -input_ports [get_ports pd] -activity 0 -duty 0
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
    report_power
    figure current_ua [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] / 1.2 * 1e6}]
}
EOF

figures() {
    local name=$1
    FIGURE_KIND=$2 FIGURE_LIBERTY=$3 FIGURE_RESULTS=$results FIGURE_SDC=$root/flow/dapcdc_seq.sdc \
        openroad -exit -no_init -threads $NUM_CORES "$run/figures.tcl" > "$run/$name.log" 2>&1 \
        || fail "the $name session failed (log in $run/$name.log)"
    grep '^figure ' "$run/$name.log" | sed 's/^figure //'
}

slow=$(figures slow slack "$libs/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(figures fast slack "$libs/sg13g2_stdcell_fast_1p32V_m40C.lib")
typical=$(figures typical power "$libs/sg13g2_stdcell_typ_1p20V_25C.lib")

value() {
    local found
    found=$(printf '%s\n' "$2" | awk -v name="$1" '$1 == name && $2 == "=" { print $3 }')
    [ -n "$found" ] || fail "no $1 in the $3 session"
    echo "$found"
}

violations=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "$logs/5_2_route.json" | grep -o '[0-9]*$') \
    || fail "no violation count from the detailed router"

setup_slow=$(value setup_slack_ns "$slow" slow)
setup_fast=$(value setup_slack_ns "$fast" fast)
hold_slow=$(value hold_slack_ns "$slow" slow)
hold_fast=$(value hold_slack_ns "$fast" fast)
current=$(value current_ua "$typical" typical)

worse() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", a < b ? a : b }'
}

echo "route_violations = $violations"
echo "setup_slack_ns = $(worse "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worse "$hold_slow" "$hold_fast")"
echo "current_ua = $(printf '%.1f' "$current")"
