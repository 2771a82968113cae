#!/usr/bin/env bash
# ==================================================================
# seqflow.sh  Sequencer through the stock flow, STA and proof
# ==================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# --netlist stops once the routed netlist is written
netlist_only=false
if [ "${1:-}" = "--netlist" ]; then
    netlist_only=true
    shift
fi
work=${1:-${SIGNOFF_DIR:-}}

fail() {
    echo "seqflow.sh: $*" >&2
    exit 1
}

test -n "$work" || fail "no work folder given and SIGNOFF_DIR is not set"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
rm -rf "$orfs" "$work/seq" "$work/routed.v" "$work"/equivalence* "$work"/sta_*.log "$work"/sta_*.rpt \
    "$work"/antenna.*
mkdir -p "$orfs"

# ------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------

cd "$root"
SEQ_BUILD=$work/seq bash scripts/synth_seq.sh --netlist > "$work/synth.out" 2>&1 \
    || { cat "$work/synth.out" >&2; fail "synthesis failed"; }
netlist=$work/seq/daysine_seq.v

# ------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------

# Every output of the flow stays under the work folder. make runs one
# step at a time, and OpenROAD two threads.
export DAYSINE_ROOT=$root
export SEQ_NETLIST=$netlist
export NUM_CORES=2
flow=(make -f "$FLOW_HOME/Makefile" -j 1 --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" FLOW_VARIANT=seqflow)

cd "$orfs"
"${flow[@]}" finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
}

query() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
results=$(query RESULTS_DIR)
reports=$(query REPORTS_DIR)
logs=$(query LOG_DIR)
slow_lib=$(query SLOW_LIB_FILES)
fast_lib=$(query FAST_LIB_FILES)

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
            "$logs/5_2_route.json" "$slow_lib" "$fast_lib"; do
    test -r "$file" || fail "missing $file"
done
test "$(wc -w <<< "$slow_lib $fast_lib")" -eq 2 || fail "expected one Liberty file for each corner"
test -r "$results/6_final.v" || fail "missing $results/6_final.v"
cmp -s "$netlist" "$results/1_2_yosys.v" || fail "the flow did not place $netlist"

# ------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------

# The flow writes it without its fill, tap and decap cells.
routed=$work/routed.v
cp "$results/6_final.v" "$routed"

if $netlist_only; then
    exit 0
fi

# ------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------

# The router leaves its report empty when it ends clean, so the count
# comes from its metrics, and a longer report wins.
drc=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no detailed-routing DRC count in " + sys.argv[1])
print(value)' "$logs/5_2_route.json") || fail "unreadable routing metrics"
listed=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
if test "$listed" -gt "$drc"; then
    drc=$listed
fi

SEQ_ODB=$results/6_final.odb SEQ_REPORT=$work/antenna.rpt \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/antenna.tcl" > "$work/antenna.log" 2>&1 ||
    fail "antenna check failed, see $work/antenna.log"
antenna=$(awk '$1 == "seqsta" && $3 == "antenna_nets" { print $4 }' "$work/antenna.log")
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $work/antenna.log"

# ------------------------------------------------------------------
# STA, one corner loaded at a time
# ------------------------------------------------------------------

declare -A lib=([slow]=$slow_lib [fast]=$fast_lib)
keys="setup_paths setup_ns hold_paths hold_ns half_setup_paths half_setup_ns half_hold_paths
      half_hold_ns recovery_paths recovery_ns removal_paths removal_ns slew_violations
      cap_violations fanout_violations done"
declare -A value

for corner in slow fast; do
    log=$work/sta_$corner.log
    SEQ_CORNER=$corner SEQ_LIBERTY=${lib[$corner]} SEQ_ODB=$results/6_final.odb \
    SEQ_SPEF=$results/6_final.spef SEQ_SDC=$root/flow/constraint.sdc SEQ_REPORT=$work/sta_$corner.rpt \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "$log" 2>&1 ||
        fail "STA at $corner failed, see $log"

    # Any warning or error from the timer voids the corner.
    if grep -E '^\[(WARNING|ERROR) ' "$log" >&2; then
        fail "STA at $corner reported the lines above, see $log"
    fi

    for key in $keys; do
        found=$(awk -v corner="$corner" -v key="$key" \
            '$1 == "seqsta" && $2 == corner && $3 == key { print $4; n++ } END { exit n != 1 }' "$log") ||
            fail "no single $key line at $corner in $log"
        value[$corner.$key]=$found
    done
done

# ------------------------------------------------------------------
# Checks on what was read
# ------------------------------------------------------------------

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for corner in slow fast; do
    for check in setup hold half_setup half_hold; do
        test "${value[$corner.${check}_paths]}" -gt 0 || fail "no $check paths at $corner"
        [[ ${value[$corner.${check}_ns]} =~ $number ]] ||
            fail "unreadable $check slack '${value[$corner.${check}_ns]}' at $corner"
    done
    for key in slew_violations cap_violations fanout_violations recovery_paths removal_paths; do
        [[ ${value[$corner.$key]} =~ ^[0-9]+$ ]] || fail "unreadable $key at $corner"
    done
    for check in recovery removal; do
        test "${value[$corner.${check}_paths]}" -eq 0 || [[ ${value[$corner.${check}_ns]} =~ $number ]] ||
            fail "unreadable $check slack '${value[$corner.${check}_ns]}' at $corner"
    done
done

# ------------------------------------------------------------------
# Equivalence with the RTL
# ------------------------------------------------------------------

# Both the netlist that the chip and powerdown benches simulate and the
# routed one. A netlist that fails or misses its proof counts as unproven.
unproven=0
for view in synth routed; do
    case $view in
        synth)  gates=$netlist ;;
        routed) gates=$routed ;;
    esac
    log=$work/equivalence_$view.log
    bash "$root/scripts/seq_equiv.sh" "$gates" "$work/equivalence/$view" > "$log" 2>&1 ||
        unproven=$((unproven + 1))
    sed "s/^/$view: /" "$log"
done

# ------------------------------------------------------------------
# Table and figures
# ------------------------------------------------------------------

# Three decimals for a slack, the word itself where a check has none
ns() {
    awk -v x="$1" 'BEGIN { if (x ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) printf "%.3f", x; else printf "%s", x }'
}

electrical=0
worst=""
format='%-6s %-28s %10s %10s %10s %10s %10s %9s %5s %5s %6s\n'
printf "$format" corner liberty setup hold half-setup half-hold recovery late/early slew cap fanout
for corner in slow fast; do
    printf "$format" "$corner" "$(basename "${lib[$corner]}" .lib)" \
        "$(ns "${value[$corner.setup_ns]}")" "$(ns "${value[$corner.hold_ns]}")" \
        "$(ns "${value[$corner.half_setup_ns]}")" "$(ns "${value[$corner.half_hold_ns]}")" \
        "$(ns "${value[$corner.recovery_ns]}")" \
        "${value[$corner.setup_paths]}/${value[$corner.hold_paths]}" \
        "${value[$corner.slew_violations]}" "${value[$corner.cap_violations]}" \
        "${value[$corner.fanout_violations]}"
    electrical=$((electrical + value[$corner.slew_violations] + value[$corner.cap_violations] \
                  + value[$corner.fanout_violations]))
    for slack in "${value[$corner.setup_ns]}" "${value[$corner.hold_ns]}"; do
        worst=$(awk -v a="$slack" -v b="$worst" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
    done
done
echo "Slack in ns with a 5 % derate, over the late and early path ends counted."
echo "Recovery is pd under its max delay, and removal is not checked."
echo "Routing DRC $drc, antenna nets $antenna, slew, capacitance and fanout $electrical."

echo "violations = $((drc + antenna + electrical))"
echo "worst_slack_ns = $worst"
echo "unproven = $unproven"
