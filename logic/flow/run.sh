#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Sequencer through ORFS, then routed violations and slack
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
flow=$root/logic/flow
work=${SIGNOFF_DIR:-$root/build/logic_flow}/orfs
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
threads=2

fail() {
    echo "logic flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Flow from scratch
# ------------------------------------------------------------------------------
# ORFS writes scratch files into its working folder, so it runs from the build
# folder with the Makefile named, never from the read-only FLOW_HOME.

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# A parent make's job server (make check runs two sign-offs with -j2) would
# reach ORFS through MAKEFLAGS and run its steps out of order, so ORFS starts
# as a top-level make.
start=$(date +%s)
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
        NUM_CORES=$threads > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    fail "ORFS stopped, see $work/flow.log"
fi
echo "logic flow: ORFS took $(( $(date +%s) - start )) s" >&2

results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" \
            "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [[ -f $file ]] || fail "missing $file"
done

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
# A clean detailed route leaves an empty report, so the count in the report
# must match the router's own last count in its log before it is believed.

drc_report=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
drc_log=$(sed -nE 's/.*\[INFO DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' \
          "$logs/5_2_route.log" | tail -n 1)
[[ -n $drc_log ]] || fail "no violation count in 5_2_route.log"
[[ $drc_report -eq $drc_log ]] || fail "DRC report ($drc_report) and log ($drc_log) disagree"

antenna=$(sed -nE 's/.*\[INFO ANT-0002\] Found ([0-9]+) net violations\..*/\1/p' \
          "$logs/5_2_route.log" | tail -n 1)
[[ -n $antenna ]] || fail "no antenna count in 5_2_route.log"

# ------------------------------------------------------------------------------
# Slack, one kit corner at a time
# ------------------------------------------------------------------------------

declare -A slack
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/timing_$corner.log
    if ! LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
         SDC=$flow/constraints.sdc \
         openroad -exit -no_init -no_splash -threads $threads "$flow/timing.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at $corner stopped, see $log"
    fi
    for check in setup hold; do
        value=$(sed -nE "s/^${check}_ns = (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
        [[ $(wc -w <<< "$value") -eq 1 ]] || fail "no single $check slack in $log"
        slack[${corner}_$check]=$value
    done
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'
}

echo "drc_violations = $drc_log"
echo "antenna_violations = $antenna"
echo "route_violations = $(( drc_log + antenna ))"
for corner in slow fast; do
    echo "setup_${corner}_ns = ${slack[${corner}_setup]}"
    echo "hold_${corner}_ns = ${slack[${corner}_hold]}"
    echo "slack_${corner}_ns = $(worst "${slack[${corner}_setup]}" "${slack[${corner}_hold]}")"
done
