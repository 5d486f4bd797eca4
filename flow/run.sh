#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

flow_home=${FLOW_HOME:-/opt/orfs/flow}
project=$PWD
work=$project/build/flow
results=$work/results/ihp-sg13g2/beam_reg/base
reports=$work/reports/ihp-sg13g2/beam_reg/base
logs=$work/logs/ihp-sg13g2/beam_reg/base
libraries=$flow_home/platforms/ihp-sg13g2/lib

# a fresh work folder, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

# the stock flow on two threads, so that it shares the machine with the simulations
if ! make -C "$flow_home" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
        >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "the flow failed; its log is build/flow/flow.log"
    exit 1
fi

# one number from the last line of a file that matches a pattern, or a failure
read_number() {
    local file=$1 pattern=$2 value
    test -s "$file" || { echo "missing or empty report: ${file#$project/}" >&2; return 1; }
    value=$(PATTERN=$pattern perl -ne 'print "$1\n" if /$ENV{PATTERN}/' "$file" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "no figure for '$pattern' in ${file#$project/}" >&2; return 1; }
    echo "$value"
}

# detailed-routing violations: the router's last count, and the markers of its report must agree
route_log=$logs/5_2_route.log
route_report=$reports/5_route_drc.rpt
violations=$(read_number "$route_log" 'Number of violations = ([0-9]+)')
test -e "$route_report" || { echo "missing report: ${route_report#$project/}"; exit 1; }
markers=$(grep -c '^ *violation type:' "$route_report" || true)
if [ "$violations" != "$markers" ]; then
    echo "the router counts $violations violations and its report lists $markers"
    exit 1
fi
echo "route_violations = $violations"

# one library corner loaded at a time, on the routed design and its extracted parasitics
for corner in slow fast; do
    case $corner in
        slow) library=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) library=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/timing_$corner.log
    if ! TIMING_RESULTS=$results TIMING_LIB=$library TIMING_SDC=$project/flow/beam_reg.sdc \
            openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl >"$log" 2>&1; then
        tail -n 20 "$log"
        echo "timing at the $corner corner failed; its log is ${log#$project/}"
        exit 1
    fi
    grep -q '^timing done$' "$log" || { echo "timing at the $corner corner stopped early: ${log#$project/}"; exit 1; }
    if grep -E '^(Error|\[ERROR)' "$log"; then
        echo "timing at the $corner corner reported errors: ${log#$project/}"
        exit 1
    fi
    if grep -E '^Warning: There (is|are) ' "$log"; then
        echo "check_setup found unconstrained or unclocked paths at the $corner corner"
        exit 1
    fi
    unannotated=$(read_number "$log" 'Found ([0-9]+) unannotated drivers')
    partial=$(read_number "$log" 'Found ([0-9]+) partially unannotated drivers')
    if [ "$unannotated" != 0 ] || [ "$partial" != 0 ]; then
        echo "the parasitics miss $unannotated drivers and part of $partial more at the $corner corner"
        exit 1
    fi
    outputs=$(read_number "$log" '^outputs from flip-flops: ([0-9]+)$')
    if [ "$outputs" != 19 ]; then
        echo "$outputs of the 19 outputs (18 off lines and pd) come from flip-flops"
        exit 1
    fi
    setup=$(read_number "$log" '^worst slack max (-?[0-9.]+)$')
    hold=$(read_number "$log" '^worst slack min (-?[0-9.]+)$')
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
done
